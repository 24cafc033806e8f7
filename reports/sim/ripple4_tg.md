# ripple4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.79 | 4133.6 | 3954.8 | 6.0824 | 4.5501 | 1.5323 | 0.1292 | 1 of 1 | 0.1153 | 0.1378 | 0 | 17.38 | 17.39 | 14.84 | True | 149 | 639.9 | 76.5 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A1->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.471 | 4716.3 | 4560.8 | 5.9925 | 4.4355 | 1.557 | 0.04308 | 1 of 1 | 0.03845 | 0.04594 | 0 | 16.81 | 16.81 | 14.81 | True | 149 | 639.9 | 80.5 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A1->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3369.269 / RC 3954.843 ps (17.38 %), C0->C4 C 3369.012 / RC 3954.843 ps (17.39 %), energy C 4.621 / RC 5.307 pJ (14.84 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3904.939 / RC 4561.238 ps (16.81 %), C0->C4 C 3904.939 / RC 4561.238 ps (16.81 %), energy C 4.528 / RC 5.198 pJ (14.81 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4134 ps, C0->C4 3955 ps, 6.082 pJ/op (wall 76.5 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 4716 ps, C0->C4 4561 ps, 5.992 pJ/op (wall 80.5 s)

Plots: ripple4_tg_delays.png, ripple4_tg_tt_worst.png, ripple4_tg_ss_worst.png
