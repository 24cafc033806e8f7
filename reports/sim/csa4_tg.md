# csa4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 2.873 | 2408.1 | 1248.7 | 5.638 | 3.5917 | 2.0463 | 0.1465 | 1 of 1 | 0.1143 | 0.1465 | 0 | 17.96 | 10.28 | 13.37 | True | 175 | 746.5 | 67.2 | A=13 B=12 C0=1 -> A=2 B=2 C0=1 (B3->S2) | A=15 B=0 C0=1 (C0 rise) |  |
| ss | PASS | rc | 8.0 | 7.2 | 3.246 | 2738.7 | 1432.1 | 5.5317 | 3.4941 | 2.0376 | 0.04886 | 1 of 1 | 0.03815 | 0.04886 | 0 | 17.74 | 14.67 | 13.55 | True | 175 | 746.5 | 69.9 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (B3->S2) | A=15 B=0 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1966.907 / RC 2320.111 ps (17.96 %), C0->C4 C 1131.663 / RC 1247.976 ps (10.28 %), energy C 4.073 / RC 4.618 pJ (13.37 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2232.133 / RC 2628.102 ps (17.74 %), C0->C4 C 1248.323 / RC 1431.491 ps (14.67 %), energy C 3.99 / RC 4.531 pJ (13.55 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2408 ps, C0->C4 1249 ps, 5.638 pJ/op (wall 67.2 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 2739 ps, C0->C4 1432 ps, 5.532 pJ/op (wall 69.9 s)

Plots: csa4_tg_delays.png, csa4_tg_tt_worst.png, csa4_tg_ss_worst.png
