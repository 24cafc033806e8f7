# ripple4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.69 | 4169.7 | 3932.0 | 5.6985 | 4.3407 | 1.3578 | 0.08033 | 9 of 11 | 0.1177 | 0.136 | 0 | 8.39 | 8.39 | 10.36 | True | 127 | 639.9 | 91.6 | A=8 B=14 C0=1 -> A=5 B=3 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.492 | 4917.8 | 4686.0 | 5.6447 | 4.2634 | 1.3813 | 0.02681 | 9 of 11 | 0.0392 | 0.04527 | 0 | 7.69 | 7.69 | 10.19 | True | 127 | 639.9 | 78.8 | A=8 B=14 C0=1 -> A=5 B=3 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3627.442 / RC 3931.965 ps (8.39 %), C0->C4 C 3627.442 / RC 3931.965 ps (8.39 %), energy C 4.294 / RC 4.738 pJ (10.36 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4351.498 / RC 4686.023 ps (7.69 %), C0->C4 C 4351.498 / RC 4686.023 ps (7.69 %), energy C 4.222 / RC 4.652 pJ (10.19 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 3.2999 | 3.2999 |
| n14 | 2.257 | 2.2027 |
| n15 | 2.259 | 2.2058 |
| n17 | 3.298 | 3.2984 |
| n19 | 2.2795 | 2.2241 |
| n20 | 2.2776 | 2.2225 |
| n3 | 3.2998 | 3.2998 |
| n4 | 2.2653 | 2.212 |
| n5 | 2.2591 | 2.2082 |
| n7 | 3.2987 | 3.299 |
| x10b.X | 3.2999 | 3.2998 |
| x11b.X | 3.2997 | 3.2997 |
| x12b.X | 3.2991 | 3.2992 |
| x1b.X | 3.2996 | 3.2996 |
| x2b.X | 3.2992 | 3.2993 |
| x9b.X | 3.2997 | 3.2994 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4170 ps, C0->C4 3932 ps, 5.698 pJ/op (wall 91.6 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 4918 ps, C0->C4 4686 ps, 5.645 pJ/op (wall 78.8 s)

Plots: ripple4_hybrid_delays.png, ripple4_hybrid_tt_worst.png, ripple4_hybrid_ss_worst.png
