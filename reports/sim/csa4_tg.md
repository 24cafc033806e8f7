# csa4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.174 | 2778.7 | 1379.8 | 5.7627 | 3.7406 | 2.0221 | 0.1293 | 1 of 1 | 0.1035 | 0.1336 | 0 | 20.26 | 19.07 | 15.52 | True | 167 | 738.9 | 125.5 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (B3->S2) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.534 | 3170.8 | 1528.3 | 5.682 | 3.6533 | 2.0287 | 0.04316 | 1 of 1 | 0.03458 | 0.04459 | 0 | 19.62 | 16.79 | 15.53 | True | 167 | 738.9 | 138.8 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (B3->S2) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2225.694 / RC 2676.708 ps (20.26 %), C0->C4 C 1158.806 / RC 1379.843 ps (19.07 %), energy C 4.037 / RC 4.664 pJ (15.52 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2537.66 / RC 3035.436 ps (19.62 %), C0->C4 C 1307.974 / RC 1527.559 ps (16.79 %), energy C 3.963 / RC 4.578 pJ (15.53 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2779 ps, C0->C4 1380 ps, 5.763 pJ/op (wall 125.5 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3171 ps, C0->C4 1528 ps, 5.682 pJ/op (wall 138.8 s)

Plots: csa4_tg_delays.png, csa4_tg_tt_worst.png, csa4_tg_ss_worst.png
