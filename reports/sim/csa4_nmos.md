# csa4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.068 | 2572.5 | 1631.9 | 4.8791 | 3.3102 | 1.5689 | 0.07517 | 11 of 14 | 0.1138 | 0.1317 | 0 | 10.44 | 5.98 | 10.13 | True | 128 | 693.2 | 54.0 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A3->S3) | A=15 B=0 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.535 | 3014.0 | 1938.6 | 4.828 | 3.2564 | 1.5716 | 0.02511 | 11 of 14 | 0.03791 | 0.04384 | 0 | 9.64 | 7.72 | 9.65 | True | 128 | 693.2 | 59.0 | A=14 B=0 C0=1 -> A=1 B=15 C0=0 (A3->S3) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2058.879 / RC 2273.793 ps (10.44 %), C0->C4 C 1534.836 / RC 1626.696 ps (5.98 %), energy C 3.625 / RC 3.992 pJ (10.13 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2402.058 / RC 2633.635 ps (9.64 %), C0->C4 C 1795.958 / RC 1934.534 ps (7.72 %), energy C 3.585 / RC 3.931 pJ (9.65 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2104 | 2.1536 |
| n11 | 2.1386 | 2.0831 |
| n12 | 3.2945 | 3.2954 |
| n13 | 2.1889 | 2.132 |
| n14 | 2.1897 | 2.133 |
| n18 | 3.2997 | 3.2999 |
| n25 | 2.2604 | 2.2033 |
| n26 | 2.2415 | 2.1839 |
| n27 | 3.2985 | 3.2988 |
| n28 | 2.2428 | 2.1851 |
| n29 | 2.2406 | 2.1832 |
| n4 | 3.2999 | 3.2999 |
| n5 | 2.1658 | 2.1098 |
| n6 | 2.1681 | 2.112 |
| n7 | 2.1261 | 2.071 |
| n8 | 2.131 | 2.0755 |
| x16b.X | 3.2997 | 3.2997 |
| x17b.X | 3.2998 | 3.2997 |
| x19b.X | 3.2997 | 3.2997 |
| x1b.X | 3.2998 | 3.2997 |
| x20b.X | 3.2985 | 3.2987 |
| x21b.X | 3.2984 | 3.2988 |
| x22b.X | 3.2977 | 3.2981 |
| x23b.X | 3.2979 | 3.2981 |
| x2b.X | 3.2975 | 3.2978 |
| x3b.X | 3.2963 | 3.2969 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2572 ps, C0->C4 1632 ps, 4.879 pJ/op (wall 54.0 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3014 ps, C0->C4 1939 ps, 4.828 pJ/op (wall 59.0 s)

Plots: csa4_nmos_delays.png, csa4_nmos_tt_worst.png, csa4_nmos_ss_worst.png
