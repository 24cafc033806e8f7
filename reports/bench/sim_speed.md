# Simulation speed: `umpassadder sim csa4_hybrid --corners tt`

Written by `bench/sim_speed.py` (method in its docstring); target 60 s wall on 8 cores (issue 12).
Machine: 8 cores, x86_64, ngspice-45 : Circuit level simulation program; ngspice held to one thread per process.  Build: reused from build/slices.

**The command: 87.5 s wall** (target 60 s: NOT met), load average 6.2 before and 2.3 after (other work on the machine slows each ngspice process; compare runs at similar load).

## Phases (s)

| run | wall | prepare | extract | RC check + period | full run(s) after check | analysis | rest (start-up, reports) | ngspice per full run (wall) | ngspice per full run (CPU) | load before/after |
|---|---|---|---|---|---|---|---|---|---|---|
| the command (default options) | 87.5 | 0.7 | 2.2 | 3.8 | 77.0 | 0.4 | 2.8 | rc_8ns 80.7 s | rc_8ns 80.5 s | 6.2 / 2.3 |
| reference (all options off) | 219.8 | 0.8 | 4.3 | 31.6 | 179.5 | 0.4 | 2.5 | rc_8ns 179.5 s | rc_8ns 179.2 s | 2.3 / 1.0 |
| tight reference (trtol 1, max step 100 ps, all options off) | 449.1 | 0.7 | 4.1 | 42.9 | 397.6 | 0.5 | 2.8 | rc_8ns 397.5 s | rc_8ns 397.3 s | 1.0 / 1.0 |

## Figures

| run | ok | netlist | period (ns) | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) | settle (ns) | RC check: C vs RC (%) | rail mesh (%) | largest change of one transition's delay vs reference |
|---|---|---|---|---|---|---|---|---|---|---|
| the command (default options) | PASS | rc (rail R dropped) | 8.0 | 2599.6 (-0.17 %) | 1859.8 (-1.03 %) | 5.1665 (-0.05 %) | 3.027 (+2.92 %) | 16.09 | 0.0 | 32.0 ps (of 1892 ps); largest relative 1.69 % (over 544 transitions) |
| reference (all options off) | PASS | rc (rail R dropped) | 8.0 | 2603.9 | 1879.2 | 5.1693 | 2.941 | 16.17 | 0.0 | - |
| tight reference (trtol 1, max step 100 ps, all options off) | PASS | rc (rail R dropped) | 8.0 | 2594.0 (-0.38 %) | 1876.5 (-0.14 %) | 5.1242 (-0.87 %) | 2.989 (+1.63 %) | 16.82 | 0.033 | 32.5 ps (of 1747 ps); largest relative 1.86 % (over 544 transitions) |

## Against the tight reference

Distance of each run from the run at tighter time-step control (the numerical error of trtol 3 with each netlist):

| run | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) | settle (ns) | largest change of one transition's delay |
|---|---|---|---|---|---|
| the command (default options) | +0.22 % | -0.89 % | +0.83 % | +1.27 % | 26.2 ps (of 1696 ps); largest relative 1.54 % (over 544 transitions) |
| reference (all options off) | +0.38 % | +0.14 % | +0.88 % | -1.61 % | 32.5 ps (of 1714 ps); largest relative 1.90 % (over 544 transitions) |

## Which option buys which share (these runs side by side)

7 runs started at the same moment on the same build, so that they see the same machine; each competes with the others, so their wall times are not the command's.  The full run's ngspice CPU time is the figure to compare; the pre-run (extraction, RC check) is read from the sequential runs above.

| run | full-run ngspice CPU (s) | vs reference | full-run wall (s) | extract (s) | RC check (s) | wall (s) | delay / C0->C4 / energy |
|---|---|---|---|---|---|---|---|
| reference (all options off), side by side | 184.7 | +0 % | 185.3 | 5.2 | 33.9 | 228.4 | 2603.9 / 1879.2 / 5.1693 |
| KLU solver only | 133.5 | -28 % | 133.7 | 5.3 | 28.1 | 171.8 | 2603.9 / 1879.2 / 5.1693 |
| exact compaction only | 154.0 | -17 % | 154.3 | 4.9 | 32.0 | 195.4 | 2605.0 / 1859.7 / 5.1667 |
| trimmed model library only | 151.2 | -18 % | 151.5 | 4.6 | 17.9 | 179.0 | 2603.9 / 1879.2 / 5.1693 |
| parallel pre-run + run ahead only | 187.9 | +2 % | 175.3 | 2.5 | 16.6 | 198.7 | 2603.9 / 1879.2 / 5.1693 |
| compaction + quick-node removal only | 140.1 | -24 % | 140.4 | 5.3 | 28.7 | 178.9 | 2599.6 / 1859.8 / 5.1665 |
| all options (the command's defaults), side by side | 75.0 | -59 % | 71.8 | 2.3 | 7.2 | 85.9 | 2599.6 / 1859.8 / 5.1665 |

Switches per run (sim/sliceconfig.py settings; the command runs with the module defaults):

- the command (default options): module defaults
- reference (all options off): COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=False
- tight reference (trtol 1, max step 100 ps, all options off): COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=False, TRTOL=1.0, TMAX=1e-10
- reference (all options off), side by side: COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=False
- KLU solver only: COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=True
- exact compaction only: COMPACT=True, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=False
- trimmed model library only: COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=True, RC_TAU_MAX=0.0, KLU=False
- parallel pre-run + run ahead only: COMPACT=False, PARALLEL=True, SPECULATE=True, TRIM_MODELS=False, RC_TAU_MAX=0.0, KLU=False
- compaction + quick-node removal only: COMPACT=True, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=1e-12, KLU=False
- all options (the command's defaults), side by side: module defaults
