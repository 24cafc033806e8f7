# ripple4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.9 | 4339.3 | 3946.0 | 5.6464 | 4.2924 | 1.354 | 0.08467 | 9 of 11 | 0.1247 | 0.1489 | 0 | 17.02 | 15.19 | 11.51 | True | 135 | 807.5 | 90.2 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (B1->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.695 | 5105.5 | 4708.2 | 5.552 | 4.2059 | 1.3461 | 0.02825 | 9 of 11 | 0.04153 | 0.04955 | 0 | 15.13 | 14.45 | 10.66 | True | 135 | 807.5 | 91.7 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (B1->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3530.63 / RC 4131.678 ps (17.02 %), C0->C4 C 3425.681 / RC 3946.012 ps (15.19 %), energy C 4.344 / RC 4.844 pJ (11.51 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4132.53 / RC 4757.632 ps (15.13 %), C0->C4 C 4113.835 / RC 4708.192 ps (14.45 %), energy C 4.279 / RC 4.735 pJ (10.66 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n1 | 3.2998 | 3.2999 |
| n10 | 3.2999 | 3.2999 |
| n11 | 3.2997 | 3.2998 |
| n12 | 3.2994 | 3.2995 |
| n13 | 3.2999 | 3.2999 |
| n14 | 2.2961 | 2.2403 |
| n15 | 2.2743 | 2.2212 |
| n17 | 3.2985 | 3.2989 |
| n19 | 2.2919 | 2.2355 |
| n2 | 3.2993 | 3.2994 |
| n20 | 2.2773 | 2.223 |
| n3 | 3.2998 | 3.2999 |
| n4 | 2.3039 | 2.2498 |
| n5 | 2.266 | 2.2134 |
| n7 | 3.2987 | 3.299 |
| n9 | 3.2999 | 3.2999 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4339 ps, C0->C4 3946 ps, 5.646 pJ/op (wall 90.2 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 5105 ps, C0->C4 4708 ps, 5.552 pJ/op (wall 91.7 s)

Plots: ripple4_hybrid_delays.png, ripple4_hybrid_tt_worst.png, ripple4_hybrid_ss_worst.png
