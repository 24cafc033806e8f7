"""The canonical netlist form behind the byte-identical slice Liberty: the same circuit
written in another order and with other split-net suffixes gives the same lines; a
changed circuit does not."""
from __future__ import annotations

import random

from umpassadder.views import netcanon

DEFS = [
    ".subckt inv A Y VPWR VGND\n"
    "X0 Y.t1 A.t0 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5\n"
    "X1 Y.t0 A.t1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=0.5\n"
    "R0 Y.n0 Y.t1 357.675\nR1 Y.n0 Y.t0 114.264\nR2 A.t0 A.t1 20.5\nR3 Y.n0 Y 10\n"
    "C0 A Y 0.21266f\nC1 VGND Y 0.0262f\nC2 A VGND 0.11969f\n.ends",
]
BODY = ["Xu1 p_a n_m_t0 vpwr 0 inv", "Xu2 n_m_t1 p_y vpwr 0 inv", "R9 n_m_t0 n_m_t1 55.5",
        "C7 n_m_t0 0 1.5f", "C8 n_m_t0 0 0.25f", "C9 p_y vpwr 0.3f"]
FIXED = {"p_a", "p_y", "vpwr", "0"}


def _canon(defs: list[str], body: list[str]) -> list[str]:
    res = netcanon.canonical(netcanon.flatten(defs, body), FIXED)
    assert res.ties == 0
    return res.lines


def _swap_suffixes(text: str) -> str:
    return text.replace("Y.t0", "Y.tX").replace("Y.t1", "Y.t0").replace("Y.tX", "Y.t1")


def test_order_and_suffixes_do_not_matter() -> None:
    ref = _canon(DEFS, BODY)
    rnd = random.Random(3)
    for _ in range(5):
        head, *lines = DEFS[0].splitlines()
        end = lines.pop()
        rnd.shuffle(lines)
        defs = [_swap_suffixes("\n".join([head, *lines, end]))]
        body = list(BODY)
        rnd.shuffle(body)
        assert _canon(defs, body) == ref


def test_parallel_elements_are_merged() -> None:
    lines = _canon(DEFS, BODY)
    caps = [float(ln.split()[3]) for ln in lines if ln.startswith("C")]
    # 1.5 fF + 0.25 fF on the top net plus the 0.0262 fF Y-VGND capacitor of u1 behind it
    assert 1.7762e-15 in caps and 1.5e-15 not in caps and 0.25e-15 not in caps


def test_a_changed_circuit_is_not_the_same() -> None:
    # planted: one resistor value changed, then one connection moved
    ref = _canon(DEFS, BODY)
    assert _canon([DEFS[0].replace("357.675", "357.676")], BODY) != ref
    assert _canon(DEFS, [b.replace("C9 p_y vpwr", "C9 p_a vpwr") for b in BODY]) != ref
