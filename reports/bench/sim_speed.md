# Simulation speed: `umpassadder sim csa4_hybrid --corners tt`

Written by `bench/sim_speed.py` (method in its docstring); target 60 s wall on 8 cores (issue 12).
Machine: 8 cores, x86_64, ngspice-45 : Circuit level simulation program; ngspice held to one thread per process.  Build: fresh, 68 s.

**The command: 66.8 s wall** (target 60 s: NOT met), load average 22.2 before and 18.8 after (other work on the machine slows each ngspice process; compare runs at similar load).

## Phases (s)

| run | wall | prepare | extract | RC check + period | full run(s) after check | analysis | rest (start-up, reports) | ngspice per full run (wall) | ngspice per full run (CPU) | load before/after |
|---|---|---|---|---|---|---|---|---|---|---|
| the command (default options) | 66.8 | 0.5 | 1.8 | 3.6 | 58.6 | 0.3 | 1.8 | rc_8ns 62.0 s | rc_8ns 60.8 s | 22.2 / 18.8 |
| reference (all options off) | 122.3 | 0.6 | 3.1 | 19.2 | 96.9 | 0.3 | 1.9 | rc_8ns 96.8 s | rc_8ns 96.5 s | 18.8 / 22.0 |
| tight reference (trtol 1, max step 100 ps, all options off) | 236.8 | 0.4 | 2.8 | 24.2 | 205.8 | 0.6 | 2.7 | rc_8ns 205.7 s | rc_8ns 205.3 s | 22.0 / 22.0 |

## Figures

| run | ok | netlist | period (ns) | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) | settle (ns) | RC check: C vs RC (%) | rail mesh (%) | largest change of one transition's delay vs reference |
|---|---|---|---|---|---|---|---|---|---|---|
| the command (default options) | PASS | rc (rail R dropped) | 8.0 | 2843.3 (-0.03 %) | 1927.4 (-0.50 %) | 5.4184 (-0.03 %) | 3.227 (-0.71 %) | 18.71 | 0.0 | 11.9 ps (of 2589 ps); largest relative 0.52 % (over 544 transitions) |
| reference (all options off) | PASS | rc (rail R dropped) | 8.0 | 2844.1 | 1937.1 | 5.4202 | 3.25 | 18.9 | 0.0 | - |
| tight reference (trtol 1, max step 100 ps, all options off) | PASS | rc (rail R dropped) | 8.0 | 2839.5 (-0.16 %) | 1934.5 (-0.13 %) | 5.3806 (-0.73 %) | 3.21 (-1.23 %) | 19.12 | 0.074 | 25.0 ps (of 2304 ps); largest relative 1.27 % (over 544 transitions) |

## Against the tight reference

Distance of each run from the run at tighter time-step control (the numerical error of trtol 3 with each netlist):

| run | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) | settle (ns) | largest change of one transition's delay |
|---|---|---|---|---|---|
| the command (default options) | +0.13 % | -0.37 % | +0.70 % | +0.53 % | 32.0 ps (of 2279 ps); largest relative 1.40 % (over 544 transitions) |
| reference (all options off) | +0.16 % | +0.13 % | +0.74 % | +1.25 % | 25.0 ps (of 2279 ps); largest relative 1.29 % (over 544 transitions) |

## Which option buys which share (these runs side by side)

6 runs started at the same moment on the same build, so that they see the same machine; each competes with the others, so their wall times are not the command's.  The full run's ngspice CPU time is the figure to compare; the pre-run (extraction, RC check) is read from the sequential runs above.

| run | full-run ngspice CPU (s) | vs reference | full-run wall (s) | extract (s) | RC check (s) | wall (s) | delay / C0->C4 / energy |
|---|---|---|---|---|---|---|---|
| reference (all options off), side by side | 123.8 | +0 % | 216.2 | 16.2 | 58.1 | 300.4 | 2844.1 / 1937.1 / 5.4202 |
| exact compaction only | 94.9 | -23 % | 187.6 | 13.8 | 56.6 | 267.9 | 2843.1 / 1942.4 / 5.4185 |
| trimmed model library only | 89.8 | -27 % | 189.7 | 15.1 | 31.0 | 248.2 | 2844.1 / 1937.1 / 5.4202 |
| parallel pre-run + run ahead only | 123.9 | +0 % | 223.5 | 7.5 | 36.8 | 277.3 | 2844.1 / 1937.1 / 5.4202 |
| compaction + quick-node removal only | 88.3 | -29 % | 183.9 | 16.7 | 54.4 | 265.9 | 2843.3 / 1927.4 / 5.4184 |
| all options (the command's defaults), side by side | 60.9 | -51 % | 128.8 | 8.0 | 18.3 | 166.0 | 2843.3 / 1927.4 / 5.4184 |

Switches per run (slicesim module constants; the command runs with the module defaults):

- the command (default options): module defaults
- reference (all options off): COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0
- tight reference (trtol 1, max step 100 ps, all options off): COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0, TRTOL=1.0, TMAX=1e-10
- reference (all options off), side by side: COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0
- exact compaction only: COMPACT=True, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=0.0
- trimmed model library only: COMPACT=False, PARALLEL=False, SPECULATE=False, TRIM_MODELS=True, RC_TAU_MAX=0.0
- parallel pre-run + run ahead only: COMPACT=False, PARALLEL=True, SPECULATE=True, TRIM_MODELS=False, RC_TAU_MAX=0.0
- compaction + quick-node removal only: COMPACT=True, PARALLEL=False, SPECULATE=False, TRIM_MODELS=False, RC_TAU_MAX=1e-12
- all options (the command's defaults), side by side: module defaults
