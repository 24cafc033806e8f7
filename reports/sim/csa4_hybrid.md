# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.269 | 2778.0 | 1849.7 | 5.1554 | 3.5558 | 1.5996 | 0.06239 | 8 of 9 | 0.1197 | 0.1462 | 0 | 16.83 | 12.31 | 11.29 | True | 147 | 716.1 | 50.6 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=5 B=10 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.809 | 3234.2 | 2151.7 | 5.0902 | 3.4844 | 1.6057 | 0.02089 | 8 of 9 | 0.0399 | 0.04867 | 0 | 16.41 | 12.52 | 11.39 | True | 147 | 716.1 | 71.7 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2194.242 / RC 2563.584 ps (16.83 %), C0->C4 C 1646.903 / RC 1849.715 ps (12.31 %), energy C 3.827 / RC 4.259 pJ (11.29 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2550.658 / RC 2969.224 ps (16.41 %), C0->C4 C 1910.146 / RC 2149.29 ps (12.52 %), energy C 3.761 / RC 4.19 pJ (11.39 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2138 | 2.157 |
| n11 | 2.1307 | 2.0753 |
| n12 | 3.2961 | 3.2968 |
| n13 | 2.192 | 2.1351 |
| n14 | 2.184 | 2.1276 |
| n2 | 3.2985 | 3.2989 |
| n25 | 2.2596 | 2.2022 |
| n26 | 2.2356 | 2.1779 |
| n27 | 3.2985 | 3.2987 |
| n28 | 2.2287 | 2.1712 |
| n29 | 2.2297 | 2.1725 |
| n3 | 3.2859 | 3.2927 |
| n5 | 2.1703 | 2.1141 |
| n6 | 2.1751 | 2.1179 |
| n7 | 2.1297 | 2.0746 |
| n8 | 2.1134 | 2.0584 |
| x20b.X | 3.2982 | 3.2985 |
| x21b.X | 3.2985 | 3.2987 |
| x22b.X | 3.2975 | 3.2979 |
| x23b.X | 3.2976 | 3.298 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2778 ps, C0->C4 1850 ps, 5.155 pJ/op (wall 50.6 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3234 ps, C0->C4 2152 ps, 5.090 pJ/op (wall 71.7 s)

Plots: csa4_hybrid_delays.png, csa4_hybrid_tt_worst.png, csa4_hybrid_ss_worst.png
