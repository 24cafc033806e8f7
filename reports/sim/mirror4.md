# mirror4: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | c | 8.0 | 7.2 | 2.709 | 2327.5 | 2110.5 | 2.8966 | 1.8613 | 1.0352 | 0.04881 | 0 of 0 | 0.04633 | 0.04983 | 0 | 0.74 | 0.11 | 1.91 | False | 112 | 304.7 | 45.0 | A=11 B=7 C0=0 -> A=0 B=15 C0=0 (A0->S3) | A=0 B=15 C0=0 (C0 fall) |  |
| ss | PASS | c | 8.0 | 7.2 | 2.999 | 2578.7 | 2338.1 | 2.8595 | 1.8334 | 1.0261 | 0.01638 | 0 of 0 | 0.01547 | 0.01664 | 0 | 0.46 | -0.21 | 0.54 | False | 112 | 304.7 | 42.9 | A=11 B=7 C0=0 -> A=0 B=15 C0=0 (A1->S3) | A=0 B=15 C0=0 (C0 fall) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2299.132 / RC 2316.24 ps (0.74 %), C0->C4 C 2110.465 / RC 2112.739 ps (0.11 %), energy C 2.606 / RC 2.656 pJ (1.91 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on C.
- tt: C chosen; worst transitions re-run on C and RC: 1.73 % (limit 2 %).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2545.99 / RC 2557.711 ps (0.46 %), C0->C4 C 2338.104 / RC 2333.215 ps (-0.21 %), energy C 2.569 / RC 2.583 pJ (0.54 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on C.
- ss: C chosen; worst transitions re-run on C and RC: 1.09 % (limit 2 %).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2327 ps, C0->C4 2110 ps, 2.897 pJ/op (wall 45.0 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 2579 ps, C0->C4 2338 ps, 2.859 pJ/op (wall 42.9 s)

Plots: mirror4_delays.png, mirror4_tt_worst.png, mirror4_ss_worst.png
