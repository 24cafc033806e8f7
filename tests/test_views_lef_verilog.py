"""LEF and Verilog views: regenerated = committed, the LEF matches the layout (and a pin
moved off its shape is caught), the Verilog models compute SPEC.logic / the adder (and
planted model faults are caught), specify arcs == arcs()."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from umpassadder.cells import library
from umpassadder.cells.arcs import arcs
from umpassadder.errors import UserError
from umpassadder.slices.slice import SLICE_NAMES, Slice
from umpassadder.views import antenna
from umpassadder.views import lef as lefv
from umpassadder.views import lefcheck as lefc
from umpassadder.views import lefdata as lefd
from umpassadder.views import techlef
from umpassadder.tech.pitch import H
from umpassadder.views import verilog as vv


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "umpassadder.cli", *args],
                          capture_output=True, text=True, timeout=300, check=False)


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    return lefc.cell_gds(tmp_path_factory.mktemp("cell_gds"))


# ---------------------------------------------------------------------------- LEF
def test_library_lef_regenerates_byte_equal():
    """The technology section and every cell regenerate; the slices' macros are taken
    from the committed file here (their regeneration needs the built slices: the tree's
    regeneration test and test_slice_lef_regenerates_and_matches_layout)."""
    r = lefv.require_equal(lefv.render_library_lef(lefv.committed_slice_macros()),
                           lefv.LIBRARY_LEF)
    assert r.ok, r.detail


def test_library_lef_is_the_only_lef_and_opens_with_the_technology():
    """``lef/*.lef`` is one file in any glob order: technology first, then every cell,
    then every slice; the tech LEF beside it holds the same technology section."""
    assert sorted(p.name for p in lefv.LEF_DIR.glob("*.lef")) == ["umpa_hv.lef"]
    text = lefv.LIBRARY_LEF.read_text()
    assert text.index("\nUNITS\n") < text.index("\nSITE umpa_hv_site\n") < text.index("\nLAYER li1\n") \
        < text.index("\nVIA L1M1_PR DEFAULT\n") < text.index("\nMACRO ")
    assert techlef.tech_section() in text and techlef.tech_section() in techlef.render_tech_lef()
    assert list(lefd.parse_lef(text)) == [*library.CELL_NAMES, *SLICE_NAMES]


def test_cell_lef_structure():
    text = lefv.LIBRARY_LEF.read_text()
    macros = {n: m for n, m in lefd.parse_lef(text).items() if n in library.CELL_NAMES}
    assert list(macros) == list(library.CELL_NAMES)
    # one SITE, in the technology section; every core macro refers to it
    assert len(re.findall(r"^SITE ", text, re.M)) == 1
    assert re.search(r"SITE umpa_hv_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.460 BY 4.140 ;",
                     techlef.render_tech_lef())
    for name, m in macros.items():
        spec = library.spec(name)
        pins = {p.name: p for p in m.pins}
        # every signal of the SPEC is a pin with its direction; supplies with their use
        for s in spec.inputs:
            assert pins[s].direction == "INPUT" and pins[s].use == "SIGNAL"
        for s in spec.outputs:
            assert pins[s].direction == "OUTPUT" and pins[s].use == "SIGNAL"
        assert pins["VPWR"].use == "POWER" and pins["VGND"].use == "GROUND"
        assert m.height == H and m.width % 460 == 0
    assert macros["umpa_tap"].cls == "CORE WELLTAP"
    # no logic cell carries taps: every one but the tap cell has its body pins
    for name, m in macros.items():
        body = {"VNB", "VPB"} & {p.name for p in m.pins}
        assert body == (set() if name == "umpa_tap" else {"VNB", "VPB"}), name
    fa = {p.name: p for p in macros["umpa_fa_mirror"].pins}
    assert {lay for lay, _b in fa["B"].shapes} == {"met1"} and {lay for lay, _b in fa["CI"].shapes} == {"met1"}


def test_cell_lef_matches_layout(cell_gds):
    results = lefc.check_lef(lefv.LIBRARY_LEF, cell_gds, exact=True)
    assert len(results) == len(library.CELL_NAMES)
    bad = [r.line() for r in results if not r.ok]
    assert not bad, bad


def _moved(text: str, macro: str, pin: str, dx_um: float) -> str:
    """Shift the first RECT of ``pin`` in ``macro`` by dx."""
    start = text.index(f"MACRO {macro}\n")
    p = text.index(f"  PIN {pin}\n", start)
    m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, p)
    assert m
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    new = f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;"
    return text[:m.start()] + new + text[m.end():]


def test_planted_fault_moved_pin_is_caught(cell_gds, tmp_path, record_property):
    bad = tmp_path / "moved.lef"
    bad.write_text(_moved(lefv.LIBRARY_LEF.read_text(), "umpa_n1", "D1", 0.46))
    res = {r.item: r for r in lefc.check_lef(bad, {"umpa_n1": cell_gds["umpa_n1"]}, exact=True)}
    assert not res["umpa_n1"].ok
    assert "pin D1" in res["umpa_n1"].detail and "not a port shape" in res["umpa_n1"].detail
    record_property("caught", f"LEF pin umpa_n1/D1 moved 0.46 um: LEF check: "
                              f"{res['umpa_n1'].detail[:120]}")


def test_planted_fault_missing_obs_is_caught(cell_gds, tmp_path):
    text = lefv.LIBRARY_LEF.read_text()
    start = text.index("MACRO umpa_c1\n")
    obs = text.index("  OBS\n", start)
    line_end = text.index("\n", text.index("RECT", obs))
    bad = tmp_path / "noobs.lef"
    bad.write_text(text[:text.rindex("\n", 0, line_end)] + text[line_end:])
    r = lefc.check_lef(bad, {"umpa_c1": cell_gds["umpa_c1"]}, exact=True)[0]
    assert not r.ok and "not covered" in r.detail


def test_tech_lef_antenna_rules_are_the_kits(record_property):
    """Every layer's ANTENNA* statements equal the kit's technology LEF (the cited file);
    planted: one ratio changed is caught."""
    from umpassadder import tools
    from umpassadder.tech.rules import ANTENNA_SOURCE
    kit = tools.pdk_file(tools.PDK_ROOT / ANTENNA_SOURCE).read_text()
    ours = techlef.render_tech_lef()
    assert ANTENNA_SOURCE in ours.splitlines()[1]
    have = techlef.layer_antenna(ours)
    for layer in ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"):
        assert have[layer], layer
    assert techlef.antenna_against_kit(ours, kit) == []
    bad = ours.replace("( 0.0225 2609 )", "( 0.0225 2610 )", 1)
    diffs = techlef.antenna_against_kit(bad, kit)
    assert len(diffs) == 1 and diffs[0].startswith("met1:"), diffs
    record_property("caught", f"tech LEF met1 antenna ratio changed: {diffs[0][:100]}")


@pytest.fixture(scope="module")
def cell_antenna(tmp_path_factory):
    return antenna.check_lef_antenna(lefv.LIBRARY_LEF, tmp_path_factory.mktemp("antenna"))


def test_cell_lef_antenna_areas_match_the_extracted_layout(cell_antenna):
    assert [r.item for r in cell_antenna] == list(library.CELL_NAMES)
    bad = [r.line() for r in cell_antenna if not r.ok]
    assert not bad, bad


def test_slice_antenna_areas_match_the_flattened_layout(tmp_path, record_property):
    """Every slice macro's port antenna areas (the sums over the cell pins its net
    reaches) against the tree's slice layout flattened and extracted; planted: csa4_tg's
    C0 diffusion area changed is caught."""
    from umpassadder.libpaths import TREE_MAG
    for name in SLICE_NAMES:
        r = antenna.check_slice_antenna(lefv.LIBRARY_LEF, name, [TREE_MAG], tmp_path)
        assert r.ok, r.line()
    text = lefv.LIBRARY_LEF.read_text()
    start = text.index("MACRO csa4_tg\n")
    pin = text.index("  PIN C0\n", start)
    i = text.index("ANTENNADIFFAREA ", pin)
    j = text.index(" ;", i)
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:i] + "ANTENNADIFFAREA 9.9999" + text[j:])
    r = antenna.check_slice_antenna(bad, "csa4_tg", [TREE_MAG], tmp_path / "bad")
    assert not r.ok and "pin C0 ANTENNADIFFAREA 9.9999" in r.detail, r.detail
    record_property("caught", f"LEF csa4_tg C0 ANTENNADIFFAREA changed: {r.detail[:120]}")


def test_antenna_areas_read_from_the_extraction(tmp_path):
    """umpa_c1b from Magic's .ext: S gates the select inverter and one device of each TG
    (2 x 1.1 x 0.5 n + 2 x 1.0 x 0.5 p = 2.1 um^2), D0 touches one n and one p diffusion
    end, YB the output inverter's drains."""
    ext = antenna.extract_ext("umpa_c1b", [library.spec("umpa_c1b").folder], tmp_path)
    got = antenna.parse_ext(ext.read_text(), antenna.diffusion_classes())
    assert got["S"].gate == pytest.approx(2.1) and got["S"].diff == 0
    assert got["D0"].gate == 0 and got["D0"].diff == pytest.approx(0.7875)
    assert got["YB"].diff == pytest.approx(0.9375)


def test_planted_fault_wrong_antenna_area_is_caught(tmp_path, record_property):
    text = lefv.LIBRARY_LEF.read_text()
    start = text.index("MACRO umpa_c1b\n")
    i = text.index("ANTENNAGATEAREA 2.1000 ;", start)
    bad = tmp_path / "antenna.lef"
    bad.write_text(text[:i] + "ANTENNAGATEAREA 1.0500 ;" + text[i + len("ANTENNAGATEAREA 2.1000 ;"):])
    res = antenna.check_lef_antenna(bad, tmp_path / "work", names=("umpa_c1b", "umpa_c1"))
    assert [r.ok for r in res] == [False, True]
    assert "pin S ANTENNAGATEAREA 1.0500 != layout 2.1000" in res[0].detail
    record_property("caught", f"LEF umpa_c1b S ANTENNAGATEAREA halved: {res[0].detail[:120]}")


def test_malformed_lef_is_a_user_error():
    with pytest.raises(UserError, match="line 3"):
        lefd.parse_lef("MACRO x\n  SIZE 1 BY 2 ;\n  RECT a b c d ;\n")


@pytest.mark.slow
def test_slice_lef_regenerates_and_matches_layout(tmp_path):
    """mirror4 built here with the build command's defaults: its LEF must equal the
    committed one and agree with the slice's GDS."""
    s = Slice.from_name("mirror4")
    s.place()                   # the build command's defaults (fixed seed and workers)
    s.write_mag(tmp_path / "build" / "mirror4")
    gds, mag = lefc.slice_gds("mirror4", tmp_path / "build", tmp_path / "gds")
    from umpassadder.verify.slice_checks import search_dirs
    areas = antenna.slice_areas("mirror4", search_dirs(tmp_path / "build" / "mirror4"), tmp_path / "ant")
    m = lefv.slice_macro("mirror4", mag, gds, areas)
    new = lefv.render_macro(m)
    assert new == lefv.committed_slice_macros()["mirror4"]
    lf = tmp_path / "mirror4.lef"
    lf.write_text(techlef.render_tech_lef().replace("END LIBRARY\n", new + "END LIBRARY\n"))
    res = lefc.check_lef(lf, {"mirror4": (gds, mag)}, exact=False)[0]
    assert res.ok, res.detail
    names = {p.name for p in m.pins}
    assert names == {f"{p}{i}" for p in "ABS" for i in range(4)} | {"C0", "C4", "VGND", "VPWR"}
    layers = {p.name: {lay for lay, _b in p.shapes} for p in m.pins}
    assert layers["C0"] == layers["C4"] == layers["VGND"] == layers["VPWR"] == {"met2"}
    # signal pins sit on the slice's side edges on a horizontal layer: met1 where the
    # router reached the edge on a cell track, met3 on the slice's met3 tracks
    for p in names - {"C0", "C4", "VGND", "VPWR"}:
        assert layers[p] and layers[p] <= {"met1", "met3"}, (p, layers[p])
    # planted: C4 moved off its label -> caught
    bad = tmp_path / "bad.lef"
    bad.write_text(_moved(lf.read_text(), "mirror4", "C4", 0.46))
    assert not lefc.check_lef(bad, {"mirror4": (gds, mag)}, exact=False)[0].ok


def test_committed_slice_macros_exist_for_every_slice():
    """Every slice macro carries every port of the slice with its direction and antenna
    data (a pin missing here is a pin a router cannot reach: csa4_tg once lost S2 when
    Magic gave S2's port class to the met1 A2 pin under the same box)."""
    macros = lefd.parse_lef(lefv.LIBRARY_LEF.read_text())
    for name in SLICE_NAMES:
        m = macros[name]
        assert m.cls == "BLOCK" and m.height == 4 * H
        nl = Slice.from_name(name).netlist
        pins = {p.name: p for p in m.pins}
        assert set(pins) == {p.name for p in nl.ports} | {"VGND", "VPWR"}, name
        sums = lefv.slice_antenna_sums(name)
        for port in nl.ports:
            p = pins[port.name]
            assert p.direction == port.direction.upper(), (name, p.name)
            gate, diff = sums[port.name]
            assert p.gate_area == gate and 0 <= p.diff_area <= diff, (name, p.name)
            assert p.gate_area or p.diff_area, (name, p.name)


# ---------------------------------------------------------------------------- Verilog
def test_verilog_regenerates_byte_equal():
    assert lefv.require_equal(vv.render_cell_verilog(), vv.CELL_V).ok
    for name in SLICE_NAMES:
        r = lefv.require_equal(vv.slice_module(Slice.from_name(name).netlist),
                               vv.VERILOG_DIR / f"{name}.v")
        assert r.ok, r.detail


def test_cell_models_equal_spec_logic(tmp_path):
    res = vv.check_cells(vv.CELL_V, tmp_path)
    with_logic = [n for n in library.CELL_NAMES if library.spec(n).logic is not None]
    assert [r.item for r in res] == with_logic
    assert all(r.ok for r in res), [r.line() for r in res if not r.ok]
    # each cell got every input vector
    for r in res:
        assert r.figures["vectors"] == 2 ** len(library.spec(r.item).inputs)


def test_planted_fault_wrong_model_is_caught(tmp_path):
    text = vv.CELL_V.read_text()
    bad_text = text.replace("assign Y = (!S & D0) | (S & D1);", "assign Y = (!S & D1) | (S & D0);", 1)
    assert bad_text != text
    bad = tmp_path / "bad.v"
    bad.write_text(bad_text)
    res = {r.item: r for r in vv.check_cells(bad, tmp_path / "w", names=("umpa_n1",))}
    assert not res["umpa_n1"].ok and "expected" in res["umpa_n1"].detail


def test_specify_arcs_equal_arcs():
    res = vv.check_specify(vv.CELL_V.read_text())
    assert all(r.ok for r in res), [r.line() for r in res if not r.ok]
    total = sum(len(arcs(library.spec(n))) for n in library.CELL_NAMES)
    assert sum(r.figures["arcs"] for r in res) == total > 0


def test_planted_fault_specify_sense_is_caught():
    text = vv.CELL_V.read_text()
    bad = text.replace("(D0 +=> Y) = (", "(D0 -=> Y) = (", 1)
    assert bad != text
    res = {r.item: r for r in vv.check_specify(bad)}
    assert not res["umpa_n1"].ok
    dropped = re.sub(r"\n\s*\(A -=> Y\) = \([\d.]+, [\d.]+\);  // negative_unate", "", text,
                     count=1)
    assert dropped != text
    assert not vv.check_specify(dropped)[0].ok      # umpa_inv_x1 lost its only arc


def test_specify_delays_are_the_tt_liberty_at_the_stated_point():
    text = vv.CELL_V.read_text()
    assert (f"at input transition {vv.SPECIFY_SLEW_NS:g} ns and output load "
            f"{vv.SPECIFY_LOAD_PF * 1e3:g} fF") in text.splitlines()[2]
    res = vv.check_specify_delays(text)
    assert res and all(r.ok for r in res), [r.line() for r in res if not r.ok]
    # real delays: every specify path has a positive rise and fall
    for name, mod in vv.modules(text).items():
        for (pin, out), (rise, fall) in vv.specify_values(mod).items():
            assert rise > 0 and fall > 0, (name, pin, out)


def test_planted_fault_changed_specify_delay_is_caught(record_property):
    text = vv.CELL_V.read_text()
    m = re.search(r"\(S => Y\) = \(([\d.]+), ([\d.]+)\);", text)
    assert m
    bad = text[:m.start(1)] + f"{float(m.group(1)) / 2:.3f}" + text[m.end(1):]
    res = [r for r in vv.check_specify_delays(bad) if not r.ok]
    assert len(res) == 1 and "S->Y" in res[0].detail, [r.line() for r in res]
    record_property("caught", f"Verilog specify delay halved ({res[0].item} S->Y): "
                              f"specify-vs-Liberty: {res[0].detail[:100]}")


@pytest.mark.parametrize("name", SLICE_NAMES)
def test_slice_model_adds(name, tmp_path):
    """Icarus with the specify delays: every vector right after STEP_NS, and the outputs
    move after their inputs (the delays are there)."""
    r = vv.check_slice(name, vv.VERILOG_DIR / f"{name}.v", vv.CELL_V, tmp_path)
    assert r.ok, r.detail
    assert r.figures["vectors"] == 2 ** 9      # every A, B, C0 of a 4-bit slice
    assert 0 < r.figures["settle_ns"] < vv.STEP_NS


def test_planted_fault_zero_delays_are_caught(tmp_path, record_property):
    zero = tmp_path / "zero.v"
    zero.write_text(re.sub(r"= \([\d.]+, [\d.]+\);", "= (0, 0);", vv.CELL_V.read_text()))
    r = vv.check_slice("csa4_hybrid", vv.VERILOG_DIR / "csa4_hybrid.v", zero, tmp_path / "w")
    assert not r.ok and "delays are missing" in r.detail
    record_property("caught", f"Verilog specify delays zeroed: Icarus slice check: {r.detail}")


def test_planted_fault_slice_wiring_is_caught(tmp_path):
    text = (vv.VERILOG_DIR / "csa4_hybrid.v").read_text()
    bad_text, n = re.subn(r"\.S\(A0\)", ".S(B0)", text, count=1)
    assert n == 1
    bad = tmp_path / "csa4_hybrid.v"
    bad.write_text(bad_text)
    r = vv.check_slice("csa4_hybrid", bad, vv.CELL_V, tmp_path / "w")
    assert not r.ok and "expected" in r.detail


def test_yosys_reads_the_models(tmp_path):
    files = [vv.CELL_V] + [vv.VERILOG_DIR / f"{n}.v" for n in SLICE_NAMES]
    r = vv.yosys_reads(files, tmp_path)
    assert r.ok, r.detail


def test_minimal_sop_is_exact():
    """The minimiser's cover equals the on-set (checked on every 4-input function of a
    fixed pseudo-random sample, not only the cells')."""
    import random
    rnd = random.Random(7)
    names = ("a", "b", "c", "d")
    for _ in range(200):
        ones = [format(i, "04b") for i in range(16) if rnd.random() < 0.5]
        if not ones:
            continue
        cover = vv.minimal_sop(names, ones)
        got = {format(i, "04b") for i in range(16)
               if any(all(c in ("-", b) for c, b in zip(p, format(i, "04b"))) for p in cover)}
        assert got == set(ones)


# ---------------------------------------------------------------------------- CLI
@pytest.mark.parametrize("args", [
    ["views", "--slices", "nosuch"],
    ["views", "--check", "--slices", "csa4_hybrid,ripple9"],
    ["block", "--density", "2"],
    ["block", "--build", "/nonexistent/folder"],
], ids=lambda a: " ".join(a))
def test_bad_input_exit_2_one_line(args):
    proc = run_cli(*args)
    assert proc.returncode == 2, (proc.stdout, proc.stderr)
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and "error" in lines[0], proc.stderr
    assert "Traceback" not in proc.stderr + proc.stdout


def test_views_check_without_build_fails_cleanly(tmp_path):
    """A slice LEF cannot be checked without its built layout: exit 1, no traceback."""
    proc = run_cli("views", "--check", "--slices", "mirror4", "--build", str(tmp_path / "none"))
    assert proc.returncode == 1, (proc.stdout, proc.stderr)
    assert "is not built" in proc.stdout and "Traceback" not in proc.stderr
