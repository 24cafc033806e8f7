# ripple4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 10.0 | 9.0 | 3.401 | 3093.3 | 2831.9 | 14.8211 | 11.717 | 3.1042 | 0.1424 | 9 of 11 | 0.2058 | 0.2367 | 0 | 14.93 | 15.82 | 10.97 | True | 127 | 639.9 | 60.5 | A=13 B=3 C0=1 -> A=0 B=14 C0=0 (A0->S3) | A=0 B=15 C0=0 (C0 fall) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.785 | 3437.6 | 3137.1 | 11.3401 | 8.8577 | 2.4824 | 0.0387 | 9 of 11 | 0.05623 | 0.06481 | 0 | 13.44 | 14.15 | 10.77 | True | 127 | 639.9 | 59.0 | A=13 B=3 C0=1 -> A=0 B=14 C0=0 (A0->S3) | A=0 B=15 C0=0 (C0 fall) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2558.844 / RC 2940.955 ps (14.93 %), C0->C4 C 2444.717 / RC 2831.578 ps (15.82 %), energy C 11.256 / RC 12.491 pJ (10.97 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2890.971 / RC 3279.566 ps (13.44 %), C0->C4 C 2745.05 / RC 3133.361 ps (14.15 %), energy C 8.596 / RC 9.521 pJ (10.77 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 4.9999 | 4.4999 |
| n14 | 3.7889 | 3.2567 |
| n15 | 3.7871 | 3.2556 |
| n17 | 4.9984 | 4.498 |
| n19 | 3.8099 | 3.2788 |
| n20 | 3.8075 | 3.2763 |
| n3 | 4.9997 | 4.4997 |
| n4 | 3.8013 | 3.2671 |
| n5 | 3.7903 | 3.2566 |
| n7 | 4.999 | 4.4987 |
| x10b.X | 4.9997 | 4.4998 |
| x11b.X | 4.9997 | 4.4997 |
| x12b.X | 4.9992 | 4.4989 |
| x1b.X | 4.9996 | 4.4997 |
| x2b.X | 4.9993 | 4.4993 |
| x9b.X | 4.9996 | 4.4995 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 3093 ps, C0->C4 2832 ps, 14.821 pJ/op (wall 60.5 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3438 ps, C0->C4 3137 ps, 11.340 pJ/op (wall 59.0 s)

Plots: ripple4_hybrid_5v_delays.png, ripple4_hybrid_5v_tt_worst.png, ripple4_hybrid_5v_ss_worst.png
