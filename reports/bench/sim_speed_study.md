# Simulation speed studies: `umpassadder sim csa4_hybrid --corners tt`

Written by `bench/sim_study.py` (method in its docstring).  CPU seconds, which other work on the machine hardly moves; every wall time here was taken on a shared machine and needs a quiet one to mean anything.

## A shorter period

The default ladder starts at 8 ns; the fixed runs hold one period (the ladder cannot climb), and the settling check stays: every output must settle by 50 % of the period.

| run | result | period (ns) | settle (ns) | full-run ngspice CPU (s) | vs default | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) |
|---|---|---|---|---|---|---|---|---|
| default ladder (from 8 ns) | PASS | 8.0 | 3.027 | 61.1 | +0 % | 2599.6 | 1859.8 | 5.1665 |
| fixed 6 ns | PASS | 6.0 | 2.975 | 51.5 | -16 % | 2599.9 | 1860.1 | 5.1429 |
| fixed 7 ns | PASS | 7.0 | 3.026 | 55.7 | -9 % | 2599.7 | 1859.9 | 5.1548 |

## Process-level parallelism (`sim --jobs`)

`--jobs` runs slices and corners in parallel processes; the target command (one slice, one corner) has one run, so it has nothing to spread.  Two corners of csa4_hybrid:

| command | CPU (s) | wall (s), shared machine | load before / after |
|---|---|---|---|
| `sim csa4_hybrid --corners tt,ss --jobs 1` | 139.4 | 222.4 | 50.4 / 53.7 |
| `sim csa4_hybrid --corners tt,ss --jobs 2` | 146.2 | 196.4 | 53.7 / 63.7 |

## The reduced RC network's error bound

Stated in `umpassadder.sim.rcbound`: every transition within 10 ps and the worst delay, C0->C4 delay and energy within 0.5 % of the same merged network without quick-node removal, both at trtol 1 and max step 100 ps.

**PASS**: largest change of one transition's delay 6.8 ps (limit 10 ps, over 544 transitions); delay_ps 0.03 %, c0_c4_ps 0.04 %, energy_pJ 0.01 % (limit 0.5 %).

| run | result | full-run ngspice CPU (s) | worst delay (ps) | C0->C4 (ps) | energy (pJ/op) |
|---|---|---|---|---|---|
| full merged RC network (RC_TAU_MAX 0), tight | PASS | 121.8 | 2599.9 | 1877.8 | 5.1243 |
| reduced RC network (the default RC_TAU_MAX), tight | PASS | 118.5 | 2599.2 | 1878.5 | 5.1237 |

Switches per run (sim/sliceconfig.py settings over the module defaults):

- default ladder (from 8 ns): module defaults
- fixed 6 ns: PERIOD0=6.000000000000001e-09, PERIODS=[6.000000000000001e-09]
- fixed 7 ns: PERIOD0=7.000000000000001e-09, PERIODS=[7.000000000000001e-09]
- full merged RC network (RC_TAU_MAX 0), tight: TRTOL=1.0, TMAX=1e-10, RC_TAU_MAX=0.0
- reduced RC network (the default RC_TAU_MAX), tight: TRTOL=1.0, TMAX=1e-10
