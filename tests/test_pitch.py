"""The pitch contract: derived numbers hold together and docs/pitch.md matches."""
from pathlib import Path

from umpassadder.tech import pitch
from umpassadder.tech.rules import R

ROOT = Path(__file__).resolve().parents[1]


def test_doc_is_current() -> None:
    assert (ROOT / "docs" / "pitch.md").read_text() == pitch.contract_markdown()


def test_pitch_is_whole_tracks_and_bands_fit() -> None:
    assert pitch.H == pitch.N_TRACKS * pitch.TRACK
    b = pitch.BANDS
    assert b.ndiff[1] + R.MVNDIFF_NWELL_S.nm <= b.nwell_bot
    assert b.nwell_bot + R.NWELL_ENC_MVPDIFF.nm <= b.pdiff[0]
    assert 2 * b.nwell_bot >= R.NWELL_S_HV.nm       # rows meeting at VGND keep their wells apart
    assert b.chan_t[1] + R.LI_S.nm + pitch.RAIL_LI_HALF <= pitch.H
    assert pitch.N_TRACKS <= 9                       # issue 10: at most 9 tracks
    # cells share their edges: diffusion and poly keep half their spacing from the edge
    assert 2 * pitch.EDGE_DIFF >= R.MVDIFF_S.nm and 2 * pitch.EDGE_POLY >= R.POLY_S.nm
    assert b.ndiff[0] - R.POLY_EXT_GATE.nm >= pitch.EDGE_POLY
    assert b.pdiff[1] + R.POLY_EXT_GATE.nm <= pitch.H - pitch.EDGE_POLY


def test_no_margin_undercuts_the_kit() -> None:
    """Relaxed = kit + margin must never be looser than the kit: minimum rules need a
    margin >= 0, the one maximum rule (tap distance) a margin <= 0."""
    from umpassadder.tech.rules import RULES
    for r in RULES.values():
        if r.rule_id.startswith("LU."):
            assert r.margin <= 0, r
        else:
            assert r.margin >= 0, r
