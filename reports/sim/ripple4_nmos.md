# ripple4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.568 | 4111.1 | 3757.2 | 5.3445 | 4.1727 | 1.1718 | 0.08889 | 12 of 15 | 0.1198 | 0.136 | 0 | 8.78 | 8.58 | 8.91 | True | 123 | 647.5 | 72.1 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (C0->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.34 | 4822.6 | 4441.0 | 5.326 | 4.1001 | 1.2259 | 0.02966 | 12 of 15 | 0.03989 | 0.04524 | 0 | 7.72 | 7.73 | 8.37 | True | 123 | 647.5 | 66.3 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (C0->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3479.932 / RC 3785.613 ps (8.78 %), C0->C4 C 3460.411 / RC 3757.213 ps (8.58 %), energy C 4.211 / RC 4.586 pJ (8.91 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4122.929 / RC 4441.105 ps (7.72 %), C0->C4 C 4122.531 / RC 4441.105 ps (7.73 %), energy C 4.161 / RC 4.51 pJ (8.37 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 3.2999 | 3.2999 |
| n14 | 2.2547 | 2.2004 |
| n15 | 2.2508 | 2.1979 |
| n17 | 3.2978 | 3.2982 |
| n18 | 3.2999 | 3.2999 |
| n19 | 2.2796 | 2.2238 |
| n20 | 2.2666 | 2.2123 |
| n3 | 3.2999 | 3.2999 |
| n4 | 2.2491 | 2.1966 |
| n5 | 2.2501 | 2.1966 |
| n7 | 3.2982 | 3.2986 |
| n8 | 3.2998 | 3.2998 |
| x10b.X | 3.2997 | 3.2998 |
| x11b.X | 3.2996 | 3.2997 |
| x12b.X | 3.2989 | 3.299 |
| x16b.X | 3.2997 | 3.2998 |
| x1b.X | 3.2997 | 3.2996 |
| x2b.X | 3.2989 | 3.299 |
| x6b.X | 3.2996 | 3.2997 |
| x9b.X | 3.2996 | 3.2996 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4111 ps, C0->C4 3757 ps, 5.344 pJ/op (wall 72.1 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 4823 ps, C0->C4 4441 ps, 5.326 pJ/op (wall 66.3 s)

Plots: ripple4_nmos_delays.png, ripple4_nmos_tt_worst.png, ripple4_nmos_ss_worst.png
