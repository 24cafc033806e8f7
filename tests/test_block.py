"""The OpenROAD block (slow): from the library tree lib/umpa_hv/ alone (its LEF, tt
Liberty, Verilog, CDL and the layouts of mag/, slices included: the tree's regeneration
test holds those equal to this session's build), placed and routed by OpenROAD, merged
by Magic, and clean: Magic DRC, kit deck, netgen LVS, latch-up taps; the read audit finds
nothing of a cell or a slice read from anywhere else; damaged copies of the routed DEF
(``faults.block``: an open net, a too-narrow wire, a missing tap) are each caught by the
check that must catch them; and the detailed-routing check fails on a report that is
missing, malformed, cut short, at odds with the log or lists a violation."""
from __future__ import annotations

import time

import pytest

from umpassadder.cells import library
from umpassadder.views import block as blk
from umpassadder.views import blockflow
from umpassadder.views import blockreport
from umpassadder.verify import reads
from umpassadder.verify.result import CheckResult

from faults import block as fblock

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def audited(tmp_path_factory):
    """The run and what it read.  The block's netlist (the design: the mapper's slices
    embedded as cells) is made first; the sign-off flow from it is recorded."""
    bn = blk.block_netlist()
    with reads.recording() as rec:
        run = blockflow.run_block(tmp_path_factory.mktemp("block"), netlist=bn)
    return run, rec


@pytest.fixture(scope="module")
def run(audited):
    return audited[0]


def test_block_flow_is_clean(run):
    checks = {r.check: r for r in run.results}
    # every check of the flow ran (the netlist's function, routing, latch-up, DRC x2, LVS)
    assert set(checks) == {"verilog-adder", "verilog-static", "drt", "lu-taps",
                           "merge-placement", "magic-drc", "lvs", "klayout-kit",
                           "relaxed-drc"}
    bad = [r.line() for r in run.results if not r.ok]
    assert not bad, bad


def test_block_routes_every_static_cell_with_real_connections(run):
    """Every static cell's instance in the static circuit is placed, and every one of its
    pins is on a routed net (a net with two pins or more) of the DEF."""
    import re
    from umpassadder.views.block_static import CELLS, D_NETS
    text = run.def_path.read_text()
    placed = {c.name for c in blk.def_components(text)}
    nets = text.split("\nNETS", 1)[-1].split("END NETS", 1)[0]
    pins_on: dict[tuple[str, str], int] = {}
    for block in nets.split(";"):
        conns = re.findall(r"\( (\S+) (\S+) \)", block.split("+", 1)[0])
        for c in conns:
            pins_on[c] = len(conns)
    st = [(i, c, n) for i, c, n in CELLS] + [
        (f"u_st_q{k}", "umpa_dfxtp_x1", {"D": "", "CLK": "", "Q": ""}) for k in range(len(D_NETS))]
    assert {c for _i, c, _n in st} >= set(library.STATIC_CELLS)
    for inst, _cell, conn in st:
        assert inst in placed, inst
        for pin in conn:
            assert pins_on.get((inst, pin), 0) >= 2, (inst, pin)


def test_block_uses_every_leaf_cell_and_both_macros(run):
    assert set(library.CELL_NAMES) <= set(run.counts), set(library.CELL_NAMES) - set(run.counts)
    assert run.counts["csa4_hybrid"] == 1 and run.counts["mirror4"] == 1
    assert not any(c.startswith("sky130_fd_sc") for c in run.counts)
    # pins reached on li1 through mcon vias: at least one per placeable-cell li1 signal pin
    assert run.l1m1_vias > 0


def test_block_macros_sit_on_even_row_boundaries(run):
    comps = {c.name: c for c in blk.def_components(run.def_path.read_text())}
    core = run.floorplan.core
    for inst in blk.MACROS:
        c = comps[inst]
        assert c.orient == "N"
        assert (c.y - core[1]) % (2 * blk.H) == 0 and (c.x - core[0]) % 460 == 0


def test_block_reads_the_library_tree_alone(audited):
    """OpenROAD reads exactly the documented globs (lef/*.lef, lib/*_tt_3v30.lib); and
    nothing of a cell or a slice comes from outside lib/umpa_hv/ and the run's own folder:
    not in what Python opened, not in the tools' scripts, not in the cells Magic loaded
    (``verify.reads``, with its planted fault in test_reads.py)."""
    import re
    from umpassadder.libpaths import LIBRARY_CDL, TREE, TREE_MAG, flow_lefs, flow_libs
    run, rec = audited
    tcl = (run.out / "openroad" / "flow.tcl").read_text()
    got = re.findall(r"^\s*read_(lef|liberty)\s+(\S+)", tcl, re.M)
    assert [p for k, p in got if k == "lef"] == [str(p) for p in flow_lefs()]
    assert sorted(p for k, p in got if k == "liberty") == [str(p) for p in flow_libs("tt")]
    assert reads.foreign_reads(rec, [TREE, run.out], run.out) == []
    # the tree was what they read: the slices' layouts, the library CDL, the models
    logs = "".join(p.read_text(errors="replace") for p in run.out.rglob("*.log"))
    for name in blk.MACROS.values():
        assert f"Cell {name} read from path {TREE_MAG}" in logs, name
    assert str(LIBRARY_CDL) in rec.opened
    assert any(c[0].endswith("openroad") for c in rec.commands)


@pytest.mark.parametrize("kind", fblock.FAULTS)
def test_block_fault_is_caught(run, kind, tmp_path, record_property):
    """Each damaged copy of the routed DEF (``faults.block``) fails the check that must
    catch it: open-net LVS, narrow-met1 Magic DRC and the kit deck (merged by Magic from
    the DEF, ``blockflow.check_def``), missing-tap the latch-up tap check on the DEF."""
    t0 = time.perf_counter()
    clean = run.def_path.read_text()
    bad, what = fblock.plant(clean, kind)
    assert bad != clean, f"{kind}: nothing planted"
    fdef = tmp_path / f"{run.top}.def"
    fdef.write_text(bad)
    if kind == "missing-tap":
        results = [blk.tap_check(bad)]
    else:
        schematic = run.out / "views" / f"{run.top}.spice"
        results = blockflow.check_def(fdef, schematic, tmp_path / "merged", run.top,
                                      kit=kind == "narrow-met1").results
    failed = {r.check: r for r in results if not r.ok}
    want = fblock.CATCHERS[kind]
    assert want <= set(failed), (f"{kind} ({what}) not caught: failed {sorted(failed)}, "
                                 f"wanted {sorted(want)}")
    how = "; ".join(failed[c].detail.split(" see ")[0][:100] for c in sorted(want))
    record_property("caught", f"block {kind}: {what}: caught by {', '.join(sorted(want))} "
                              f"[{how}] ({time.perf_counter() - t0:.1f} s)")


# ---------------------------------------------------------------------------- drt report
# one record as OpenROAD's detailed router wrote it (drt_violations.rpt of this block's
# flow stopped after its first iteration, 67 such records, its log counting 67)
ONE_VIOLATION = ("violation type: Short\n"
                 "\tsrcs: net:B10 net:VPWR\n"
                 "\tbbox = (10.0350, 20.4600) - (10.2050, 20.9400) on Layer met1\n")


def _drt(tmp_path, report: str | None, log_text: str) -> CheckResult:
    """The drt check of a run whose report (None: no file) and log are these."""
    rpt = tmp_path / blockflow.DRT_REPORT
    if report is not None:
        rpt.write_text(report)
    r = blockflow.BlockRun(tmp_path)
    r.drt_violations, r.drt_problem = blockflow.drt_count(rpt, log_text)
    return blockflow.drt_result(r)


def _log_counting(log_text: str, n: int) -> str:
    """The log with the last violation count before the routing's end set to ``n``."""
    import re
    end = log_text.index("[INFO DRT-0198]")
    *_, last = re.finditer(r"Number of violations = (\d+)\.", log_text[:end])
    return log_text[:last.start(1)] + str(n) + log_text[last.end(1):]


@pytest.fixture(scope="module")
def drt_files(run):
    """The clean run's report and log, as OpenROAD wrote them."""
    work = run.out / "openroad"
    return (work / blockflow.DRT_REPORT).read_text(), (work / "openroad.log").read_text()


def test_drt_passes_the_real_clean_report(run, drt_files, tmp_path):
    """A clean run's report is an empty file and its log ends the routing with a count
    of 0 (DRT-0199, then DRT-0198): that, and only that, passes."""
    report, log_text = drt_files
    assert report == ""
    assert run.drt_violations == 0 and run.drt_problem == ""
    res = _drt(tmp_path, report, log_text)
    assert res.ok and res.figures["violations"] == 0, res.detail


def test_drt_fails_without_a_report(drt_files, tmp_path):
    res = _drt(tmp_path, None, drt_files[1])
    assert not res.ok and "no detailed-routing report" in res.detail, res.detail


def test_drt_fails_on_an_empty_report_the_log_contradicts(drt_files, tmp_path):
    res = _drt(tmp_path, "", _log_counting(drt_files[1], 1))
    assert not res.ok and "lists 0 violations, the OpenROAD log counts 1" in res.detail, res.detail


@pytest.mark.parametrize("line", [0, 1, 2])
def test_drt_fails_on_a_garbled_report(drt_files, tmp_path, line):
    """One line of a record altered (the old count, lines starting with "violation
    type", read a garbled first line as no violation at all)."""
    lines = ONE_VIOLATION.splitlines(keepends=True)
    lines[line] = lines[line].replace(" ", "  ", 1)
    res = _drt(tmp_path, "".join(lines), _log_counting(drt_files[1], 1))
    assert not res.ok and f"line {line + 1} is not a violation record's" in res.detail, res.detail


@pytest.mark.parametrize("cut", ["inside a line", "inside a record", "log"])
def test_drt_fails_on_a_report_or_log_cut_short(drt_files, tmp_path, cut):
    log_text = _log_counting(drt_files[1], 1)
    report = ONE_VIOLATION
    if cut == "inside a line":
        report = ONE_VIOLATION[:-20]
        want = "its last line has no end"
    elif cut == "inside a record":
        report = "".join(ONE_VIOLATION.splitlines(keepends=True)[:2])
        want = "ends inside a violation record"
    else:
        report = ""
        log_text = drt_files[1][:drt_files[1].index("[INFO DRT-0198]")]
        want = "no end of detailed routing (DRT-0198)"
    res = _drt(tmp_path, report, log_text)
    assert not res.ok and want in res.detail, res.detail


def test_drt_fails_on_one_violation(drt_files, tmp_path):
    """A complete report of one violation, the log agreeing: one violation fails; and the
    same report against the clean log (count 0) fails on their disagreement."""
    res = _drt(tmp_path, ONE_VIOLATION, _log_counting(drt_files[1], 1))
    assert not res.ok and res.figures["violations"] == 1, res.detail
    assert res.detail.startswith("1 detailed-routing violations"), res.detail
    res = _drt(tmp_path, ONE_VIOLATION, drt_files[1])
    assert not res.ok and "lists 1 violations, the OpenROAD log counts 0" in res.detail


def test_block_report(run, tmp_path):
    text = blockreport.report_md(run, None)
    assert "| magic-drc | PASS |" in text and "| lvs | PASS |" in text
    assert "| drt | PASS | 0 detailed-routing violations (report and log agree) |" in text
    for cell in library.CELL_NAMES:
        assert f"| {cell} |" in text


def test_block_reaches_li1_pins_through_mcon_only(run):
    """Routing is met1..met3: no li1 wire, and on every routed net each li1 pin has an
    mcon of its own (LVS, above, proves they all connect)."""
    assert run.li1_wires == 0
    assert run.li1_pin_conns > 0 and run.l1m1_vias >= run.li1_pin_conns
    assert run.li1_unreached == []


def test_li1_check_catches_a_net_short_of_an_mcon(run):
    """Planted: one L1M1 via removed from a routed net whose li1 pins it serves."""
    text = run.def_path.read_text()
    per = {n: (k, v) for n, k, v in blockflow.li1_pins_per_net(text)}
    net = next(n for n, (k, v) in per.items() if k and v == k)
    head, nets = text.split("\nNETS", 1)
    i = nets.index(f"- {net} ")
    j = nets.index("L1M1_PR", i)
    bad = head + "\nNETS" + nets[:j] + "M1M2_PR" + nets[j + len("L1M1_PR"):]
    short = [(n, k, v) for n, k, v in blockflow.li1_pins_per_net(bad) if v < k]
    assert [n for n, _k, _v in short] == [net]


def test_merged_placement_check_catches_a_shifted_instance(run):
    """Planted: one leaf cell of the merged layout moved up by 0.24 um (what Magic did to a
    spare umpa_c1 it had first met inside csa4_hybrid, placed by the ``use`` box with its
    rails instead of the cell's FIXED_BBOX): the placement check names it."""
    import re
    from umpassadder.libpaths import LIBRARY_LEF
    from umpassadder.views import lefdata as lefd
    sizes = {n: (m.width, m.height)
             for n, m in lefd.parse_lef(LIBRARY_LEF.read_text(), str(LIBRARY_LEF)).items()}
    mag = (run.mag_dir / f"{run.top}.mag").read_text()
    def_text = run.def_path.read_text()
    assert blockflow.placement_problems(mag, def_text, sizes) == []
    pat = re.compile(r"(^use umpa_c1\s+u_spare_umpa_c1\b.*?^transform (?:-?\d+ ){5})(-?\d+)$",
                     re.S | re.M)
    bad, n = pat.subn(lambda m: f"{m.group(1)}{int(m.group(2)) + 48}", mag)
    assert n == 1
    found = blockflow.placement_problems(bad, def_text, sizes)
    assert len(found) == 1 and found[0].startswith("u_spare_umpa_c1 (umpa_c1)"), found
