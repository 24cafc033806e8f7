"""netgen's verdict as verify.lvs reads it: only a unique match of the top cell with no
property error in any cell and no pin-matching failure passes; a report removed, cut
before its final result, with its final result altered, or netgen exiting non-zero
fails with the reason in one line.  The reports are netgen's own, from one run on
umpa_inv_x1 against its hand CDL and against a copy with the nfet 1.35 % wide."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from umpassadder.cells import library
from umpassadder.verify import magic_flow as mf
from umpassadder.verify.lvs import lvs, verdict

CELL = "umpa_inv_x1"


@pytest.fixture(scope="module")
def reports(tmp_path_factory) -> dict[str, str]:
    work = tmp_path_factory.mktemp("verdict")
    spec = library.spec(CELL)
    sp = mf.extract(CELL, [spec.folder], work / "ext", "lvs")
    good = lvs(sp, CELL, spec.cdl, CELL, work / "good")
    wide = work / "wide.cdl"
    text = spec.cdl.read_text()
    assert "nfet_g5v0d10v5 w=1.1 " in text
    wide.write_text(text.replace("nfet_g5v0d10v5 w=1.1 ", "nfet_g5v0d10v5 w=1.115 "))
    bad = lvs(sp, CELL, wide, CELL, work / "wide")
    return {"good": good.report.read_text(), "wide": bad.report.read_text(),
            "good_ok": str(good.ok), "wide_ok": str(bad.ok)}


def test_real_reports(reports):
    assert reports["good_ok"] == "True" and reports["wide_ok"] == "False"
    assert verdict(reports["good"]) == (True, False, "Final result: Circuits match uniquely.")
    match, prop, why = verdict(reports["wide"])
    assert match and prop and why.endswith(f"property errors in {CELL}"), why


@pytest.mark.parametrize("damage,reason", [
    ("removed", "netgen wrote no report"),
    ("empty", "no final result"),
    ("cut before the final result", "no final result"),
    ("final result altered", "unrecognised final result"),
    ("final result: netlists differ", "netlists do not match"),
    ("final result: pins differ", "top-level pins do not match"),
    ("netgen exited 1", "netgen exited 1"),
])
def test_garbled_reports_fail(reports, damage, reason):
    text: str | None = reports["good"]
    code = 0
    assert text is not None
    cut = text.rindex("Final result:")
    if damage == "removed":
        text = None
    elif damage == "empty":
        text = ""
    elif damage == "cut before the final result":
        text = text[:cut]
    elif damage == "final result altered":
        text = text[:cut] + "Final result: Circuits match.\n"
    elif damage == "final result: netlists differ":
        text = text[:cut] + "Final result: Netlists do not match.\n"
    elif damage == "final result: pins differ":
        text = text[:cut] + "Final result: Top level cell failed pin matching.\n"
    else:
        code = 1
    match, prop, why = verdict(text, code)
    assert not (match and not prop), (damage, why)
    assert reason in why and "\n" not in why


def test_the_last_final_result_decides(reports):
    """A report holding an earlier match and a later mismatch fails (and the other way
    round passes): the last final result is the top cell's."""
    good = reports["good"]
    cut = good.rindex("Final result:")
    assert verdict(good + "\nFinal result: Netlists do not match.\n")[0] is False
    assert verdict(good[:cut] + "Final result: Netlists do not match.\n" + good[cut:])[0] is True


def test_lvs_does_not_read_an_earlier_report(reports, tmp_path):
    """A report left by an earlier run in the work folder is removed before netgen
    runs: a netgen that writes nothing gives 'no report', not the old verdict."""
    spec = library.spec(CELL)
    sp = mf.extract(CELL, [spec.folder], tmp_path / "ext", "lvs")
    (tmp_path / "lvs").mkdir()
    old = tmp_path / "lvs" / f"{CELL}.lvs.txt"
    old.write_text(reports["good"])
    r = lvs(sp, CELL, tmp_path / "nosuch.cdl", CELL, tmp_path / "lvs")
    assert not r.ok
