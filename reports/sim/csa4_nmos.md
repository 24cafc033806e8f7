# csa4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.024 | 2540.9 | 1641.6 | 4.8427 | 3.3475 | 1.4952 | 0.07517 | 11 of 14 | 0.1138 | 0.1317 | 0 | 13.29 | 6.97 | 11.5 | True | 128 | 716.1 | 72.5 | A=6 B=0 C0=1 -> A=9 B=15 C0=0 (A1->S2) | A=15 B=0 C0=1 (C0 rise) |  |
| ss | PASS | rc | 8.0 | 7.2 | 3.491 | 2981.8 | 1954.9 | 4.7736 | 3.2894 | 1.4842 | 0.02511 | 11 of 14 | 0.03791 | 0.04384 | 0 | 12.68 | 9.36 | 11.41 | True | 128 | 716.1 | 71.1 | A=14 B=0 C0=1 -> A=1 B=15 C0=0 (A1->S2) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1974.852 / RC 2237.341 ps (13.29 %), C0->C4 C 1523.583 / RC 1629.758 ps (6.97 %), energy C 3.552 / RC 3.96 pJ (11.5 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2299.74 / RC 2591.331 ps (12.68 %), C0->C4 C 1779.486 / RC 1945.968 ps (9.36 %), energy C 3.504 / RC 3.904 pJ (11.41 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2134 | 2.1427 |
| n11 | 2.136 | 2.0651 |
| n12 | 3.2948 | 3.2933 |
| n13 | 2.187 | 2.1166 |
| n14 | 2.1826 | 2.1113 |
| n18 | 3.2997 | 3.2998 |
| n25 | 2.2665 | 2.1957 |
| n26 | 2.2365 | 2.1663 |
| n27 | 3.2988 | 3.2983 |
| n28 | 2.2427 | 2.1717 |
| n29 | 2.2362 | 2.1661 |
| n4 | 3.2999 | 3.2999 |
| n5 | 2.1749 | 2.1049 |
| n6 | 2.1802 | 2.1112 |
| n7 | 2.1246 | 2.0535 |
| n8 | 2.1242 | 2.0533 |
| x16b.X | 3.2997 | 3.2997 |
| x17b.X | 3.2997 | 3.2996 |
| x19b.X | 3.2998 | 3.2996 |
| x1b.X | 3.2998 | 3.2998 |
| x20b.X | 3.2987 | 3.2986 |
| x21b.X | 3.2986 | 3.2984 |
| x22b.X | 3.2976 | 3.2971 |
| x23b.X | 3.2976 | 3.2972 |
| x2b.X | 3.298 | 3.2976 |
| x3b.X | 3.2961 | 3.2951 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2541 ps, C0->C4 1642 ps, 4.843 pJ/op (wall 72.5 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 2982 ps, C0->C4 1955 ps, 4.774 pJ/op (wall 71.1 s)

Plots: csa4_nmos_delays.png, csa4_nmos_tt_worst.png, csa4_nmos_ss_worst.png
