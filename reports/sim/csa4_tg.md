# csa4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.093 | 2396.0 | 1391.9 | 5.9967 | 3.7327 | 2.2641 | 0.2071 | 1 of 1 | 0.1405 | 0.2071 | 0 | 8.49 | 7.79 | 6.09 | True | 207 | 1219.7 | 276.2 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A3->C4) | A=15 B=0 C0=1 (C0 rise) |  |
| ss | PASS | rc | 8.0 | 7.2 | 3.418 | 2719.0 | 1572.3 | 5.8635 | 3.6105 | 2.253 | 0.06606 | 1 of 1 | 0.04544 | 0.06606 | 0 | 8.31 | 7.36 | 5.52 | True | 207 | 1219.7 | 280.1 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A3->C4) | A=15 B=0 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, side by side in one deck; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2041.173 / RC 2214.376 ps (8.49 %), C0->C4 C 1297.217 / RC 1398.212 ps (7.79 %), energy C 4.49 / RC 4.763 pJ (6.09 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2322.399 / RC 2515.385 ps (8.31 %), C0->C4 C 1442.547 / RC 1548.774 ps (7.36 %), energy C 4.407 / RC 4.65 pJ (5.52 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2396 ps, C0->C4 1392 ps, 5.997 pJ/op (wall 276.2 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 2719 ps, C0->C4 1572 ps, 5.864 pJ/op (wall 280.1 s)

Plots: csa4_tg_delays.png, csa4_tg_tt_worst.png, csa4_tg_ss_worst.png
