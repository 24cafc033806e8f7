# csa4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.396 | 2838.0 | 1669.2 | 5.2694 | 3.5465 | 1.7229 | 0.07539 | 11 of 14 | 0.1389 | 0.1829 | 0 | 13.51 | 11.22 | 7.4 | True | 156 | 1350.0 | 232.2 | A=14 B=8 C0=1 -> A=1 B=6 C0=1 (A3->S2) | A=3 B=12 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.961 | 3322.5 | 1948.2 | 5.2109 | 3.4682 | 1.7427 | 0.02517 | 11 of 14 | 0.04506 | 0.05841 | 0 | 13.02 | 11.91 | 7.4 | True | 156 | 1350.0 | 244.8 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A3->S2) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, side by side in one deck; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2149.182 / RC 2439.597 ps (13.51 %), C0->C4 C 1498.972 / RC 1667.183 ps (11.22 %), energy C 3.973 / RC 4.267 pJ (7.4 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2493.352 / RC 2817.896 ps (13.02 %), C0->C4 C 1734.948 / RC 1941.526 ps (11.91 %), energy C 3.901 / RC 4.189 pJ (7.4 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.1921 | 2.136 |
| n11 | 2.134 | 2.0788 |
| n12 | 3.2954 | 3.2961 |
| n13 | 2.1938 | 2.1372 |
| n14 | 2.1841 | 2.128 |
| n18 | 3.2996 | 3.2995 |
| n25 | 2.2617 | 2.2042 |
| n26 | 2.2237 | 2.1663 |
| n27 | 3.2987 | 3.2989 |
| n28 | 2.2175 | 2.1613 |
| n29 | 2.2036 | 2.1471 |
| n4 | 3.2999 | 3.2999 |
| n5 | 2.1631 | 2.1071 |
| n6 | 2.1464 | 2.0912 |
| n7 | 2.131 | 2.0758 |
| n8 | 2.1216 | 2.0667 |
| x16b.X | 3.2991 | 3.2991 |
| x17b.X | 3.2993 | 3.299 |
| x19b.X | 3.2995 | 3.2997 |
| x1b.X | 3.2996 | 3.2995 |
| x20b.X | 3.2985 | 3.2987 |
| x21b.X | 3.2983 | 3.2986 |
| x22b.X | 3.2969 | 3.2971 |
| x23b.X | 3.2968 | 3.2971 |
| x2b.X | 3.2964 | 3.2968 |
| x3b.X | 3.2962 | 3.2968 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2838 ps, C0->C4 1669 ps, 5.269 pJ/op (wall 232.2 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3322 ps, C0->C4 1948 ps, 5.211 pJ/op (wall 244.8 s)

Plots: csa4_nmos_delays.png, csa4_nmos_tt_worst.png, csa4_nmos_ss_worst.png
