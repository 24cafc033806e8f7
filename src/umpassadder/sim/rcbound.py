"""The error bound of the reduced RC network (``sliceconfig.RC_TAU_MAX``, quick-node
removal in ``compaction.eliminate_quick_nodes``) as a limit that is checked.

The slice simulation runs on the extracted RC network with its internal nodes faster
than RC_TAU_MAX (1 ps) removed (TICER).  The stated bound: against the same merged
network without that removal, simulated at the tight time-step control (trtol 1, max
step 100 ps, so that the solver's own error, about 30 ps per transition at the default
trtol 3, does not hide the reduction's), on every transition of csa4_hybrid's 560
steps at tt:

* no transition's delay moves by more than MAX_STEP_PS;
* the worst delay, the C0 -> C4 delay and the energy per operation move by no more than
  MAX_FIGURE_PCT.

``check`` compares two runs' figures and per-transition delays against these limits;
``bench/sim_study.py --rc-bound`` runs the pair and fails (exit 1) when the limit is
broken (reports/bench/sim_speed_study.md).  Why these values: every removed node's own
time constant is below 1 ps and the star-mesh keeps every resistive path and all the
capacitance, so a removed node moves an edge by well under its time constant, and a
carry path crosses tens of such nodes at most; at trtol 1 the solver itself still moves
a transition by about 6 ps (sliceconfig: measured against a 20 ps maximum step).  10 ps
(0.4 % of the 2.6 ns worst delay) covers both, and 0.5 % of a figure leaves the same
room.  Measured (csa4_hybrid, tt, 544 transitions): 6.8 ps at most, figures within
0.04 %: the reduction's own effect is below what trtol 1 resolves.
"""
from __future__ import annotations

from dataclasses import dataclass

MAX_STEP_PS = 10.0
MAX_FIGURE_PCT = 0.5
FIGURES = ("delay_ps", "c0_c4_ps", "energy_pJ")


@dataclass
class BoundCheck:
    ok: bool
    worst_step_ps: float          # largest change of one transition's delay
    worst_figure_pct: float       # largest relative change of a FIGURES value
    detail: str


def check(reduced_fig: dict, reduced_delays: list[float | None], full_fig: dict,
          full_delays: list[float | None], max_step_ps: float = MAX_STEP_PS,
          max_figure_pct: float = MAX_FIGURE_PCT) -> BoundCheck:
    """The reduced network's run against the full network's (same vectors, same time-step
    control): within the stated bound?  Runs that measured different transitions fail."""
    if len(reduced_delays) != len(full_delays):
        return BoundCheck(False, float("nan"), float("nan"),
                          f"not the same transitions: {len(reduced_delays)} against "
                          f"{len(full_delays)} delays")
    pairs = [(a, b) for a, b in zip(reduced_delays, full_delays)
             if a is not None and b is not None]
    if len(pairs) != sum(1 for b in full_delays if b is not None):
        return BoundCheck(False, float("nan"), float("nan"),
                          "a transition measured on the full network is missing on the "
                          "reduced one")
    step = max((abs(a - b) for a, b in pairs), default=0.0)
    pct = {k: 100 * abs(float(reduced_fig[k]) - float(full_fig[k])) / abs(float(full_fig[k]))
           for k in FIGURES}
    worst = max(pct.values())
    ok = step <= max_step_ps and worst <= max_figure_pct
    detail = (f"largest change of one transition's delay {step:.1f} ps (limit "
              f"{max_step_ps:g} ps, over {len(pairs)} transitions); " +
              ", ".join(f"{k} {v:.2f} %" for k, v in pct.items()) +
              f" (limit {max_figure_pct:g} %)")
    return BoundCheck(ok, step, worst, detail)
