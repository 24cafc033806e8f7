"""Slice Liberty regeneration: ``umpassadder liberty --slices-only --check`` on the
session's build (conftest ``slice_build``) must write every slice and corner byte for
byte as committed (ngspice on the RC-extracted slices).  Apart from test_slice_liberty.py
so that xdist runs it beside the OpenSTA-against-ngspice checks."""
from __future__ import annotations

from pathlib import Path

import pytest

from umpassadder import cli
from umpassadder.views import liberty as lib
from umpassadder.views import slice_liberty as slib

from tool_required import require_tools

SLICES = slib.slice_names()
PAIRS = [(s, c) for c in lib.CORNERS for s in SLICES]


@pytest.mark.slow
def test_regenerated_libraries_equal_committed(slice_build: tuple[Path, list], tmp_path: Path,
                                               capsys: pytest.CaptureFixture[str]) -> None:
    require_tools("ngspice", "magic", "setarch")
    build, _ = slice_build
    args = ["liberty", "--slices-only", "--check", "--build", str(build), "--work",
            str(tmp_path / "w")]
    code = cli.main(args)
    out = capsys.readouterr().out
    assert out.count("PASS liberty-slice") == len(PAIRS), out
    assert code == 0, out
