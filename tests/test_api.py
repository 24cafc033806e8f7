"""The statement of work's Python example runs exactly as written, in a fresh process."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

EXAMPLE = """from umpassadder import Slice, adder
s = Slice.from_bdd(adder(4), style='tg')
s.place(solver='cpsat')
print(s.write_mag())
"""


def test_lazy_names_have_docstrings() -> None:
    import umpassadder
    assert umpassadder.Slice.__doc__ and umpassadder.adder.__doc__
    assert umpassadder.Slice.write_mag.__doc__ and umpassadder.Slice.place.__doc__
    with pytest.raises(AttributeError):
        getattr(umpassadder, "NoSuchThing")


@pytest.mark.slow
def test_example_runs_as_written(tmp_path: Path) -> None:
    res = subprocess.run([sys.executable, "-c", EXAMPLE], cwd=tmp_path, capture_output=True,
                         text=True, timeout=900)
    assert res.returncode == 0, res.stderr[-2000:]
    mag = Path(res.stdout.strip().splitlines()[-1])
    want = tmp_path / "build" / "ripple4_tg" / "ripple4_tg.mag"
    assert (tmp_path / mag if not mag.is_absolute() else mag).resolve() == want.resolve()
    assert want.read_text().startswith("magic")
    assert (want.parent / "ripple4_tg.cdl").exists()
    assert (want.parent / "ripple4_tg.placement.json").exists()
