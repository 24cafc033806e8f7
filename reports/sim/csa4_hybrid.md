# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 10.0 | 9.0 | 3.284 | 2883.2 | 2208.1 | 5.6931 | 3.8257 | 1.8674 | 0.07538 | 11 of 12 | 0.1406 | 0.1929 | 0 | 14.0 | 12.01 | 8.3 | True | 166 | 1350.0 | 191.8 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A1->C4) | A=11 B=4 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.767 | 3342.3 | 2659.5 | 5.5755 | 3.731 | 1.8445 | 0.02519 | 11 of 12 | 0.03867 | 0.04967 | 0 | 13.63 | 12.26 | 8.31 | True | 166 | 1350.0 | 263.1 | A=14 B=0 C0=1 -> A=1 B=15 C0=0 (A1->C4) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, side by side in one deck; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2433.158 / RC 2773.884 ps (14.0 %), C0->C4 C 1988.295 / RC 2227.007 ps (12.01 %), energy C 4.258 / RC 4.612 pJ (8.3 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2828.293 / RC 3213.714 ps (13.63 %), C0->C4 C 2351.92 / RC 2640.313 ps (12.26 %), energy C 4.175 / RC 4.522 pJ (8.31 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n1 | 3.2998 | 3.2998 |
| n10 | 2.2051 | 2.1356 |
| n11 | 2.1373 | 2.0685 |
| n12 | 3.2952 | 3.2944 |
| n13 | 2.2287 | 2.1612 |
| n14 | 2.1831 | 2.1139 |
| n2 | 3.2982 | 3.2967 |
| n25 | 2.2631 | 2.1933 |
| n26 | 2.2434 | 2.1724 |
| n27 | 3.2991 | 3.2989 |
| n28 | 2.2378 | 2.1667 |
| n29 | 2.2421 | 2.173 |
| n3 | 3.2966 | 3.2953 |
| n4 | 3.2999 | 3.2995 |
| n5 | 2.1609 | 2.092 |
| n6 | 2.176 | 2.1074 |
| n7 | 2.1424 | 2.078 |
| n8 | 2.1255 | 2.0568 |
| x19b.X | 3.2997 | 3.2993 |
| x20b.X | 3.2985 | 3.2986 |
| x21b.X | 3.2986 | 3.2984 |
| x22b.X | 3.2978 | 3.2975 |
| x23b.X | 3.298 | 3.2977 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2883 ps, C0->C4 2208 ps, 5.693 pJ/op (wall 191.8 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3342 ps, C0->C4 2660 ps, 5.576 pJ/op (wall 263.1 s)

Plots: csa4_hybrid_delays.png, csa4_hybrid_tt_worst.png, csa4_hybrid_ss_worst.png
