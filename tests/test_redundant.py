"""The post-route redundant-cut pass (slices/redundant.py) on small hand-made layouts:
it must add a second cut where the metal leaves room, at legal spacing and inside the
enclosures, and nothing where two do not fit."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from umpassadder.slices.redundant import sites
from umpassadder.tech import layers as L
from umpassadder.tech.layers import GDS
from umpassadder.tech.pitch import VIA1_PAD
from umpassadder.tech.rules import R


def _gds(path: Path, shapes: dict[str, list[tuple[int, int, int, int]]]) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for name, boxes in shapes.items():
        idx = layout.layer(*GDS[name])
        for b in boxes:
            top.shapes(idx).insert(db.Box(*b))
    layout.write(str(path))
    return path


CUT = R.MCON_W.nm
E1 = R.M1_ENC_MCON_1D.nm
E = R.M1_ENC_MCON.nm


def test_second_mcon_added_where_the_pad_holds_two(tmp_path: Path) -> None:
    # li strip 0.17 wide and tall; met1 pad over the strip, tall enough for two cuts
    tall = 2 * CUT + R.MCON_S.nm + 2 * E1
    g = _gds(tmp_path / "a.gds", {
        "li": [(0, 0, CUT, 2000)],
        "met1": [(-E, 0, CUT + E, tall)],
        "mcon": [(0, E1, CUT, E1 + CUT)],
    })
    got = sites(g, "t")
    assert len(got) == 1
    mtype, r = got[0]
    assert mtype == L.MCON
    assert (r.x0, r.x1) == (0, CUT)                      # in line, inside the li strip
    assert r.y0 - (E1 + CUT) == R.MCON_S.nm              # one cut space from the first
    assert tall - r.y1 >= E1                             # met1 still encloses it


def test_nothing_added_where_two_do_not_fit(tmp_path: Path) -> None:
    short = 2 * CUT + R.MCON_S.nm + 2 * E1 - 5          # 5 nm short of two cuts
    g = _gds(tmp_path / "b.gds", {
        "li": [(0, 0, CUT, 2000)],
        "met1": [(-E, 0, CUT + E, short)],
        "mcon": [(0, E1, CUT, E1 + CUT)],
    })
    assert sites(g, "t") == []


def test_double_cut_left_alone_and_via1_drawn_as_one_magic_region(tmp_path: Path) -> None:
    v, s = R.VIA1_W.nm, R.VIA1_S.nm
    e1 = max(R.M1_ENC_VIA1_1D.nm, R.M2_ENC_VIA1_1D.nm)
    e = max(R.M1_ENC_VIA1.nm, R.M2_ENC_VIA1.nm)
    tall = 2 * v + s + 2 * e1
    pad = (-e, 0, v + e, tall)
    two = [(0, e1, v, e1 + v), (0, e1 + v + s, v, e1 + 2 * v + s)]
    g = _gds(tmp_path / "c.gds", {"met1": [pad], "met2": [pad], "via1": two})
    assert sites(g, "t") == []
    g = _gds(tmp_path / "d.gds", {"met1": [pad], "met2": [pad], "via1": two[:1]})
    got = sites(g, "t")
    assert len(got) == 1 and got[0][0] == L.VIA1
    # one Magic via1 region over the old cut and the new one (Magic lays out the two
    # cuts in it; two separate regions would stand closer than its region spacing)
    r = got[0][1]
    grow = (VIA1_PAD - v) // 2
    assert r.x1 - r.x0 == VIA1_PAD
    assert r.y0 + grow == two[0][1] and r.y1 - grow == two[1][3]   # new cut where two[1] was
