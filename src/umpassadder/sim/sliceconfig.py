"""Settings of the slice simulation (``sim.slicesim``), one place for all of them.

The speed switches (COMPACT, PARALLEL, SPECULATE, TRIM_MODELS, RC_TAU_MAX, KLU), the
time-step control (TRTOL, TMAX) and the period ladder (PERIOD0, PERIODS) are read when a
bench is built or run, so ``bench/sim_speed.py`` can set them here per run; the rest are
fixed.
"""
from __future__ import annotations

TEMP_C = 27.0
CORNERS = ("tt", "ss")
VDD_DEFAULT = 3.3
BITS = 4
EDGE = 100e-12            # ideal source edge (0-100 %) ahead of the input inverters
C_OUT = 20e-15            # load on every slice output
DRIVER = "umpa_inv_x1"
GMIN = 1e-15              # see cellsim: the default 1e-12 S would swamp the leakage
SAMPLE = 0.90             # sample point in a vector (fraction of the period)
SETTLE_FRAC = 0.50        # every output must have settled by 50 % of the period
BAND = 0.10               # settled / correct: within 10 % VDD
# the period ladder (s).  A shorter period saves some ngspice time (bench/sim_study.py,
# csa4_hybrid tt, full run's CPU: 7 ns -9 %, 6 ns -16 % against 8 ns) but leaves less of
# it for settling: csa4_hybrid settles in 3.0 ns at tt, 1 % inside a 6 ns period's half,
# and with the check's 25 % headroom (CHECK_HEADROOM: 3.0 x 1.25 > 3.5 ns) a ladder from
# 6 or 7 ns would still pick 8 ns for it
PERIOD0 = 8e-9
PERIODS = (8e-9, 10e-9, 12e-9, 16e-9)
TSTEP = 10e-12
# time-step control: KLU solver, truncation-error tolerance 3 (ngspice default 7), max
# step min(1 ns, period / 4).  Measured on 40 vectors of csa4_hybrid (tt, RC netlist)
# against a run with a 20 ps max step: every output crossing within 20 ps (0.8 % of the
# slice's 2.5 ns delay), energy within 0.2 %; trtol 1 gave 6 ps at 1.5x the time points,
# the default (7) with a 100 ps max step 26 ps.  trtol 3 keeps a csa4 corner near 2 min.
TRTOL = 3.0
TMAX = 1e-9
RC_LIMIT_PCT = 2.0
RC_WORST = 6              # worst transitions of a C run re-run on C and RC
RC_CHECK_STEPS = 12       # vectors of the order run on C, RC and RC-ideal-rails first
CHECK_HEADROOM = 1.25     # the full sequence may settle up to 25 % later than the check
RAILS_LIMIT_PCT = 0.5     # drop the VGND/VPWR resistor mesh only if it moves nothing more
N_STATIC = 8              # static states for the leakage average
COMPACT = True            # flatten each bench and merge its parasitics exactly (compact_netlist)
PARALLEL = True           # extractions side by side, RC-check variants in parallel processes
SPECULATE = True          # start the likely full run alongside the RC check (simulate_slice)
TRIM_MODELS = True        # read only the kit's models a bench uses (model_lib): every deck
                          # (sim/ngspice.trimmed), not only the slices
RC_TAU_MAX = 1e-12        # RC nodes faster than this are removed (eliminate_quick_nodes); 0: none
KLU = True                # the transients on ngspice's KLU solver (else SPARSE 1.3)
DC_SOLVER = "option sparse"   # the DC states' solver (KLU's `op` can return a false point)
