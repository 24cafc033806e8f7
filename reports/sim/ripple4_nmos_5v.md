# ripple4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.27 | 2965.7 | 2701.6 | 13.6899 | 11.1475 | 2.5424 | 0.1565 | 12 of 15 | 0.2089 | 0.2361 | 0 | 14.67 | 15.42 | 8.78 | True | 123 | 647.5 | 51.8 | A=13 B=3 C0=1 -> A=0 B=14 C0=0 (C0->S3) | A=0 B=15 C0=0 (C0 fall) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.618 | 3296.5 | 2993.8 | 10.5461 | 8.4403 | 2.1058 | 0.04266 | 12 of 15 | 0.05712 | 0.06468 | 0 | 13.2 | 13.81 | 8.76 | True | 123 | 647.5 | 53.8 | A=13 B=3 C0=1 -> A=0 B=14 C0=0 (C0->S3) | A=0 B=15 C0=0 (C0 fall) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2476.783 / RC 2840.074 ps (14.67 %), C0->C4 C 2340.729 / RC 2701.625 ps (15.42 %), energy C 11.058 / RC 12.029 pJ (8.78 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2800.355 / RC 3170.104 ps (13.2 %), C0->C4 C 2629.209 / RC 2992.313 ps (13.81 %), energy C 8.44 / RC 9.179 pJ (8.76 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 4.9997 | 4.4998 |
| n14 | 3.7749 | 3.255 |
| n15 | 3.7658 | 3.2481 |
| n17 | 4.9976 | 4.4977 |
| n18 | 4.9999 | 4.4999 |
| n19 | 3.8011 | 3.2797 |
| n20 | 3.783 | 3.2641 |
| n3 | 4.9998 | 4.4998 |
| n4 | 3.7706 | 3.2508 |
| n5 | 3.7728 | 3.2523 |
| n7 | 4.9981 | 4.4982 |
| n8 | 4.9998 | 4.4998 |
| x10b.X | 4.9993 | 4.4997 |
| x11b.X | 4.9997 | 4.4995 |
| x12b.X | 4.9988 | 4.4988 |
| x16b.X | 4.9997 | 4.4998 |
| x1b.X | 4.9995 | 4.4995 |
| x2b.X | 4.9988 | 4.4989 |
| x6b.X | 4.9994 | 4.4994 |
| x9b.X | 4.9994 | 4.4993 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2966 ps, C0->C4 2702 ps, 13.690 pJ/op (wall 51.8 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3297 ps, C0->C4 2994 ps, 10.546 pJ/op (wall 53.8 s)

Plots: ripple4_nmos_5v_delays.png, ripple4_nmos_5v_tt_worst.png, ripple4_nmos_5v_ss_worst.png
