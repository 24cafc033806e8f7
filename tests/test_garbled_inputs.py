"""No check passes on nothing: each gate's input removed or garbled must fail.

One section per gate: its input (a GDS, a tool's report or log, a raw file, a Liberty or
LEF file, a z3 verdict) is emptied, cut short or altered here, and the gate must fail
with one clear reason (CheckFailed, UserError or ToolMissing), never pass, never return
a short result.  Where the input is a tool's output, the tool is replaced in the test by
one that writes the damaged output (the product code is unchanged).  Each damaged case
stands beside an undamaged one, so a gate that refused everything would fail here too.
The netgen verdict is covered by tests/test_lvs_verdict.py; ngspice's (a crash, a deck
error, a time-out, a raw file missing or garbled) by tests/test_ngspice.py.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import z3

from tool_required import require_tools
from umpassadder.cells import library
from umpassadder.errors import CheckFailed, UserError
from umpassadder.tech.layers import GDS
from umpassadder.verify import kit_xor, klayout_kit
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.cuts import single_cuts
from umpassadder.verify.relaxed_deck import relaxed_drc

LIB_DIR = Path(__file__).resolve().parents[1] / "lib" / "umpa_hv"


def _gds(path: Path, shapes: dict, top: str = "t") -> Path:
    """A GDS of one cell ``top``: {layer name or (layer, datatype): [box nm, ...]}."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for name, boxes in shapes.items():
        idx = ly.layer(*(GDS[name] if isinstance(name, str) else name))
        for b in boxes:
            cell.shapes(idx).insert(db.Box(*b))
    ly.write(str(path))
    return path


def _garbled(tmp: Path, real: Path) -> dict[str, Path]:
    """A GDS that is no GDS, one cut in half, and one that is not there."""
    (tmp / "noise.gds").write_bytes(b"not a layout at all\n" * 8)
    (tmp / "half.gds").write_bytes(real.read_bytes()[: real.stat().st_size // 2])
    return {"noise": tmp / "noise.gds", "half": tmp / "half.gds", "missing": tmp / "no.gds"}


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """umpa_inv_x1 as Magic writes it (the undamaged input)."""
    require_tools("magic")
    work = tmp_path_factory.mktemp("inv")
    return mf.write_gds("umpa_inv_x1", [library.spec("umpa_inv_x1").folder],
                        work / "umpa_inv_x1.gds")


def _without(src: Path, out: Path, *names: str) -> Path:
    """``src`` with every shape of the named layers deleted (a layer lost on the way)."""
    ly = db.Layout()
    ly.read(str(src))
    for name in names:
        idx = ly.find_layer(*GDS[name])
        if idx is not None:
            for cell in ly.each_cell():
                cell.shapes(idx).clear()
    ly.write(str(out))
    return out


# --- single cuts ----------------------------------------------------------------------

def test_single_cuts_on_nothing_fail(inv_gds: Path, tmp_path: Path) -> None:
    assert single_cuts(inv_gds, "umpa_inv_x1").ok
    empty = _gds(tmp_path / "empty.gds", {})
    metal = _gds(tmp_path / "metal.gds", {"met1": [(0, 0, 2000, 500)], "li": [(0, 0, 500, 500)]})
    device = _gds(tmp_path / "device.gds", {"diff": [(0, 0, 2000, 1000)],
                                            "poly": [(800, -300, 1300, 1300)],
                                            "li": [(0, 0, 500, 500)], "met1": [(0, 0, 500, 500)],
                                            "mcon": [(100, 100, 270, 270)]})
    for path, why in ((empty, "nothing to count"), (metal, "nothing to count"),
                      (device, "diff but no licon")):
        with pytest.raises(CheckFailed, match=why):
            single_cuts(path, "t")
    with pytest.raises(CheckFailed, match="no licon"):
        single_cuts(_without(inv_gds, tmp_path / "nolicon.gds", "licon"), "umpa_inv_x1")
    for name, path in _garbled(tmp_path, inv_gds).items():
        with pytest.raises(CheckFailed, match="cannot read GDS"):
            single_cuts(path, "umpa_inv_x1")


# --- relaxed deck ---------------------------------------------------------------------

def test_relaxed_deck_on_nothing_fails(inv_gds: Path, tmp_path: Path) -> None:
    res = relaxed_drc(inv_gds, "umpa_inv_x1", tmp_path / "good", latchup=False)
    assert res.figures["checks"] > 0          # ran (alone, without taps, it may flag)
    empty = _gds(tmp_path / "empty.gds", {})
    other = _gds(tmp_path / "other.gds", {(1, 0): [(0, 0, 1000, 1000)]})
    metal = _gds(tmp_path / "metal.gds", {"met1": [(0, 0, 2000, 500)]})
    for path, why in ((empty, "none of the deck's layers"), (other, "none of the deck's"),
                      (metal, "no diffusion .* and no tap")):
        with pytest.raises(CheckFailed, match=why):
            relaxed_drc(path, "t", tmp_path / path.stem)
    nodev = _without(inv_gds, tmp_path / "nodev.gds", "diff", "tap")
    with pytest.raises(CheckFailed, match="no diffusion"):
        relaxed_drc(nodev, "umpa_inv_x1", tmp_path / "nodev")
    for name, path in _garbled(tmp_path, inv_gds).items():
        with pytest.raises(CheckFailed, match="cannot read GDS"):
            relaxed_drc(path, "umpa_inv_x1", tmp_path / name)


# --- XOR against the kit --------------------------------------------------------------

KITCELL = {"diff": [(0, 0, 2000, 1000)], "poly": [(800, -300, 1300, 1300)],
           "met1": [(0, 1500, 2000, 1800)]}


@pytest.fixture
def small_kit(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A kit of one library GDS holding one cell (diff/poly/met1) in place of the kit's."""
    kit = _gds(tmp_path / "kit.gds", KITCELL, top="kitcell")
    monkeypatch.setattr(kit_xor, "kit_gds_files", lambda: [kit])
    return kit


def test_xor_on_nothing_fails(small_kit: Path, tmp_path: Path) -> None:
    ours = _gds(tmp_path / "ours.gds", {"diff": [(0, 0, 3000, 1000)]})
    assert kit_xor.xor_against_kit(ours, "t", tmp_path / "w").ok
    copy = _gds(tmp_path / "copy.gds", KITCELL)
    assert not kit_xor.xor_against_kit(copy, "t", tmp_path / "w").ok
    for path in (_gds(tmp_path / "empty.gds", {}),
                 _gds(tmp_path / "other.gds", {"met2": [(0, 0, 1000, 1000)]})):
        with pytest.raises(CheckFailed, match="nothing to compare"):
            kit_xor.xor_against_kit(path, "t", tmp_path / "w")
    for name, path in _garbled(tmp_path, copy).items():
        with pytest.raises(CheckFailed, match="cannot read GDS"):
            kit_xor.xor_against_kit(path, "t", tmp_path / "w")


def test_xor_against_an_empty_or_garbled_kit_fails(small_kit: Path, tmp_path: Path,
                                                   monkeypatch: pytest.MonkeyPatch) -> None:
    import json
    copy = _gds(tmp_path / "copy.gds", KITCELL)
    work = tmp_path / "w"
    work.mkdir()
    cache = work / kit_xor.CACHE_NAME
    key = kit_xor._stat_key(small_kit)
    cache.write_text(json.dumps({key: [["kitcell", "2000x", None]]}))   # garbled rows
    assert not kit_xor.xor_against_kit(copy, "t", work).ok              # read again: caught
    cache.write_text(json.dumps({key: []}))                              # emptied
    with pytest.raises(CheckFailed, match="hold no cell"):
        kit_xor.xor_against_kit(copy, "t", work)
    bare = _gds(tmp_path / "bare.gds", {"met2": [(0, 0, 1000, 1000)]}, top="bare")
    monkeypatch.setattr(kit_xor, "kit_gds_files", lambda: [bare])
    with pytest.raises(CheckFailed, match="hold no cell"):
        kit_xor.xor_against_kit(copy, "t", tmp_path / "w2")


# --- Magic DRC ------------------------------------------------------------------------

def _magic_says(monkeypatch: pytest.MonkeyPatch, stdout: str, stderr: str = "") -> None:
    def fake(script: str, cwd: Path, log_name: str = "", timeout: float = 0):  # noqa: ARG001
        return subprocess.CompletedProcess(["magic"], 0, stdout, stderr)
    monkeypatch.setattr(mf.tools, "magic", fake)


@pytest.mark.parametrize("stdout, stderr, why", [
    ("Loading DRC CIF style.\n", "", "printed no count"),
    ("UMPA_DRC_COUNT\n", "", "garbled"),
    ("UMPA_DRC_COUNT zero\n", "", "garbled"),
    ("UMPA_DRC_COUNT 0x3\n", "", "garbled"),
    ("UMPA_DRC_COUNT -2\n", "", "garbled"),
    ("UMPA_DRC_COUNT 0\nUMPA_DRC_COUNT 3\n", "", "2 counts"),
    ("UMPA_DRC_COUNT 0\nUMPA_DRC_WHY Metal1 spacing < 0.14um (met1.2)|2|10 10 20 20\n", "",
     "count 0 but 1 rules"),
    ("UMPA_DRC_COUNT 2\nUMPA_DRC_WHY Metal1 spacing\n", "", "rule line garbled"),
    ("UMPA_DRC_COUNT 2\nUMPA_DRC_WHY Metal1 spacing|two|10 10 20 20\n", "", "rule line garbled"),
    ("UMPA_DRC_COUNT 0\n", "Cell t couldn't be read\nCreating new cell\n", "could not read"),
    ("UMPA_DRC_COUNT 0\n", "File ./sub.mag couldn't be read\nCell sub is unavailable.\n",
     "could not read"),
], ids=["no-count", "count-empty", "count-word", "count-suffix", "count-negative",
        "count-twice", "zero-but-listed", "rule-cut", "rule-number", "cell-unread",
        "subcell-unread"])
def test_magic_drc_garbled_log_fails(stdout: str, stderr: str, why: str, tmp_path: Path,
                                     monkeypatch: pytest.MonkeyPatch) -> None:
    _magic_says(monkeypatch, "UMPA_DRC_COUNT 0\n")
    assert mf.drc("t", [tmp_path], tmp_path / "ok").clean
    _magic_says(monkeypatch, stdout, stderr)
    with pytest.raises(CheckFailed, match=why):
        mf.drc("t", [tmp_path], tmp_path / "bad")


def test_magic_drc_of_a_missing_layout_fails(tmp_path: Path) -> None:
    """Magic goes on with an empty cell where it finds none: a DRC of it was clean."""
    require_tools("magic")
    with pytest.raises(CheckFailed, match="nosuch couldn't be read"):
        mf.drc("nosuch", [tmp_path], tmp_path / "w1")
    (tmp_path / "parent.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 100 100\n"
        "use ghost ghost_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 100 100\n<< end >>\n")
    with pytest.raises(CheckFailed, match="ghost.mag couldn't be read"):
        mf.drc("parent", [tmp_path], tmp_path / "w2")
    with pytest.raises(CheckFailed, match="could not read"):
        mf.write_gds("parent", [tmp_path], tmp_path / "w3" / "parent.gds")


# --- the kit's KLayout deck -----------------------------------------------------------

_CAT = "  <category><name>{}</name><categories></categories></category>\n"
_ITEM = ("  <item><category>'m1.1'</category><cell>t</cell><multiplicity>{}</multiplicity>"
         "<values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>\n")


def _lyrdb(cats=("poly.1a", "m1.1", "poly_OFFGRID"), items: str = "", top: str = "t") -> str:
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            f" <description>SKY130 DRC runset</description>\n <top-cell>{top}</top-cell>\n"
            " <categories>\n" + "".join(_CAT.format(c) for c in cats) + " </categories>\n"
            f" <cells><cell><name>{top}</name></cell></cells>\n <items>\n{items} </items>\n"
            "</report-database>\n")


def _kit_writes(monkeypatch: pytest.MonkeyPatch, text: str | None) -> None:
    def fake(cmd: list[str], cwd: Path, **kw: object) -> subprocess.CompletedProcess[str]:
        report = Path(next(a for a in cmd if a.startswith("report="))[len("report="):])
        if text is not None:
            report.write_text(text)
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(klayout_kit.tools, "run", fake)


GOOD = _lyrdb()
GARBLED_KIT = {
    "no-report": (None, "wrote no report"),
    "empty": ("", "not valid XML"),
    "cut-short": (GOOD[: len(GOOD) // 2], "not valid XML"),
    "tag-garbled": (GOOD.replace("</categories>\n <cells>", "</categoriez>\n <cells>"),
                    "not valid XML"),
    "no-items": (GOOD.replace(" <items>\n </items>\n", ""), "no <items> list"),
    "other-root": (GOOD.replace("report-database>", "report>"), "no KLayout report"),
    "no-beol": (_lyrdb(cats=("poly.1a", "poly_OFFGRID")), r"lacks sections beol \(m1.1\)"),
    "no-sections": (_lyrdb(cats=()), "lacks sections feol"),
    "multiplicity": (_lyrdb(items=_ITEM.format("many")), "multiplicity 'many'"),
    "other-top": (_lyrdb(top="u"), "of cell 'u', not 't'"),
}


@pytest.mark.parametrize("case", GARBLED_KIT)
def test_kit_deck_garbled_report_fails(case: str, tmp_path: Path,
                                       monkeypatch: pytest.MonkeyPatch) -> None:
    gds = _gds(tmp_path / "t.gds", {"met1": [(0, 0, 1000, 1000)]})
    _kit_writes(monkeypatch, GOOD)
    assert klayout_kit.kit_drc(gds, "t", tmp_path / "good").ok
    _kit_writes(monkeypatch, _lyrdb(items=_ITEM.format(2)))
    bad = klayout_kit.kit_drc(gds, "t", tmp_path / "flagged")
    assert not bad.ok and bad.figures["violations"] == 2
    text, why = GARBLED_KIT[case]
    _kit_writes(monkeypatch, text)
    with pytest.raises(CheckFailed, match=why):
        klayout_kit.kit_drc(gds, "t", tmp_path / case)


# --- OpenSTA ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sta_text(tmp_path_factory: pytest.TempPathFactory) -> str:
    """What OpenSTA printed timing csa4_hybrid at tt (the undamaged report)."""
    require_tools("sta")
    from umpassadder.views import sta
    return sta.run_sta("tt", tmp_path_factory.mktemp("sta")).log


def _sta_says(monkeypatch: pytest.MonkeyPatch, text: str, code: int = 0) -> None:
    from umpassadder.views import sta
    monkeypatch.setattr(sta.tools, "run", lambda cmd, **kw: subprocess.CompletedProcess(
        cmd, code, text, ""))


def _sta_cases(text: str) -> dict[str, tuple[str, int, str]]:
    linked = text.index("UMPA_LINKED") + len("UMPA_LINKED\n")
    second = text.index("UMPA_PATH A0 S3")
    arrival = next(ln for ln in text[:second].splitlines() if "data arrival time" in ln)
    rows = [ln for ln in text[:second].splitlines() if "(umpa_" in ln
            and ({"^", "v"} & set(ln.split()))]
    row = rows[len(rows) // 2]
    toks = row.split()
    at = toks.index("^" if "^" in toks else "v") - 1          # the row's time column
    cut = row.index(f" {toks[at]} {toks[at + 1]} ")

    def row_time(t: str) -> str:
        return text.replace(row, row[:cut] + f" {t} " + row[cut + len(toks[at]) + 2:], 1)
    return {
        "empty": ("", 0, "did not link"),
        "report-missing": (text[:linked], 0, "not whole"),
        "cut-short": (text[: second + (len(text) - second) // 2], 0, "not whole"),
        "no-end": (text.replace("UMPA_END", "", 1), 0, "not whole"),
        "arrival-altered": (text.replace(arrival, arrival.replace(arrival.split()[0], "0.100")),
                            0, "arrival 0.1 but last row"),
        "arrival-garbled": (text.replace(arrival, arrival.replace(".", ",", 1)), 0,
                            "is no number"),
        "endpoint-altered": (text.replace("Endpoint: C4", "Endpoint: C3"), 0, "Endpoint: C4"),
        "row-time-garbled": (row_time("9.9.9"), 0, "is no number"),
        "row-time-falls": (row_time("0.001"), 0, "garbled: times"),
        "exit-code": (text, 1, "exited 1"),
    }


@pytest.mark.parametrize("case", ["empty", "report-missing", "cut-short", "no-end",
                                  "arrival-altered", "arrival-garbled", "endpoint-altered",
                                  "row-time-garbled", "row-time-falls", "exit-code"])
def test_sta_garbled_report_fails(case: str, sta_text: str, tmp_path: Path,
                                  monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.views import sta
    _sta_says(monkeypatch, sta_text)
    assert [(p.start, p.end) for p in sta.run_sta("tt", tmp_path / "ok").paths] == \
        list(sta.PATHS)
    text, code, why = _sta_cases(sta_text)[case]
    assert text != sta_text or code
    _sta_says(monkeypatch, text, code)
    with pytest.raises(CheckFailed, match=why):
        sta.run_sta("tt", tmp_path / "bad")


def test_sta_read_without_its_end_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.views import sta
    libfile = LIB_DIR / "lib" / "umpa_hv_tt_3v30.lib"
    _sta_says(monkeypatch, "UMPA_READ\n")
    assert sta.read_only(libfile, tmp_path) == []
    for text, code in (("", 0), ("reading...\n", 0), ("UMPA_READ\n", 134)):
        _sta_says(monkeypatch, text, code)
        assert sta.read_only(libfile, tmp_path) != []


# --- the Liberty and LEF readers --------------------------------------------------------

def _liberty_cases(text: str) -> dict[str, str]:
    values = text.index("values (", text.index("cell_rise ("))
    row_end = text.index('", \\', values)
    attr = text.index("capacitance : ")
    return {
        "cut-half": text[: len(text) // 2],
        "cut-last-brace": text.rstrip()[:-1],
        "semicolon-lost": text[:attr] + text[attr:].replace(";", "", 1),
        "number-garbled": text[:values] + text[values:].replace(",", "x,", 1),
        "row-lost": text[:text.index('"', values)] + text[row_end + 4:].lstrip(),
        "index-falls": text.replace('index_1 ("0.05, 0.15,', 'index_1 ("0.15, 0.05,', 1),
        "after-library": text + "cell (x) { }\n",
    }


@pytest.mark.parametrize("case", ["cut-half", "cut-last-brace", "semicolon-lost",
                                  "number-garbled", "row-lost", "index-falls", "after-library"])
def test_liberty_garbled_fails(case: str, tmp_path: Path) -> None:
    from umpassadder.views import libread
    src = LIB_DIR / "lib" / "umpa_hv_tt_3v30.lib"
    assert libread.parse_liberty(src).find("cell")
    bad = tmp_path / "bad.lib"
    text = src.read_text()
    bad.write_text(_liberty_cases(text)[case])
    assert bad.read_text() != text
    with pytest.raises(UserError, match="bad.lib"):
        libread.parse_liberty(bad)


def _lef_cases(text: str) -> dict[str, str]:
    last = text.rindex("\nMACRO ")
    rect = text.index("        RECT ", text.index("\nMACRO "))
    rect_line = text[rect:text.index("\n", rect)]
    return {
        "cut-half": text[: len(text) // 2],
        "cut-after-a-macro": text[:last + 1],
        "semicolon-lost": text[:rect] + text[rect:].replace(" ;", "", 1),
        "rect-three-numbers": text[:rect] + "        " + " ".join(rect_line.split()[:4])
        + " ;" + text[rect + len(rect_line):],
        "keyword-typo": text.replace("    DIRECTION INPUT ;", "    DIRECTON INPUT ;", 1),
        "end-other-pin": text.replace("  END A\n", "  END B\n", 1),
        "after-library": text + "MACRO x\n",
    }


@pytest.mark.parametrize("case", ["cut-half", "cut-after-a-macro", "semicolon-lost",
                                  "rect-three-numbers", "keyword-typo", "end-other-pin",
                                  "after-library"])
def test_lef_garbled_fails(case: str) -> None:
    from umpassadder.views import lefdata
    text = (LIB_DIR / "lef" / "umpa_hv.lef").read_text()
    assert len(lefdata.parse_lef(text, "umpa_hv.lef")) > 40
    bad = _lef_cases(text)[case]
    assert bad != text
    with pytest.raises(UserError, match="umpa_hv.lef: line .*(malformed|cut short)"):
        lefdata.parse_lef(bad, "umpa_hv.lef")


# --- z3 proofs --------------------------------------------------------------------------

def _z3_undecided(monkeypatch: pytest.MonkeyPatch, first_only: bool = False) -> None:
    """z3 answers ``unknown`` (as on a time-out): every query, or only the first."""
    real = z3.Solver.check
    calls: list[int] = []

    def check(self: z3.Solver, *a: object) -> z3.CheckSatResult:
        calls.append(1)
        return z3.unknown if not first_only or len(calls) == 1 else real(self, *a)
    monkeypatch.setattr(z3.Solver, "check", check)


def test_undecided_switch_network_proof_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.logic.bdd import build_adder_bdd
    from umpassadder.logic.prove import prove
    from umpassadder.logic.switchnet import network_from_diagram
    net = network_from_diagram(build_adder_bdd(4, "lsb-first"), "nmos")
    assert prove(net, 4).ok
    _z3_undecided(monkeypatch)
    with pytest.raises(CheckFailed, match="z3 could not decide whether .* computes"):
        prove(net, 4)


def test_undecided_bdd_verification_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.logic.bdd import build_adder_bdd
    from umpassadder.logic.bddverify import verify_diagram
    d = build_adder_bdd(10, "msb-first")
    assert verify_diagram(d).ok and verify_diagram(d).method == "z3"
    _z3_undecided(monkeypatch)
    with pytest.raises(CheckFailed, match="z3 could not decide root"):
        verify_diagram(d)


@pytest.mark.parametrize("cell", ["umpa_n1", "umpa_rinv_x1", "umpa_dfxtp_x1"])
def test_undecided_cell_proof_fails(cell: str, monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.verify import cdlproofs
    monkeypatch.setattr(cdlproofs, "_CACHE", {})
    assert cdlproofs.prove_cell(cell).ok
    for first_only in (True, False):
        _z3_undecided(monkeypatch, first_only)
        with pytest.raises(CheckFailed, match="z3 could not decide"):
            cdlproofs.prove_cell(cell)
        monkeypatch.undo()
        monkeypatch.setattr(cdlproofs, "_CACHE", {})


def test_undecided_slice_proof_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    from umpassadder.slices.slice import Slice
    from umpassadder.verify import cdlproofs
    nl = Slice.from_name("ripple4_nmos").netlist       # (proves the slice: cached)
    monkeypatch.setattr(cdlproofs, "_CACHE", {})
    _z3_undecided(monkeypatch)
    with pytest.raises(CheckFailed, match="z3 could not decide .* of ripple4_nmos"):
        cdlproofs.prove_slice(nl)
    assert not cdlproofs._CACHE                       # an undecided proof is not kept
