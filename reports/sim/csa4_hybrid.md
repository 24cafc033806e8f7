# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.027 | 2599.6 | 1859.8 | 5.1665 | 3.546 | 1.6205 | 0.06242 | 8 of 9 | 0.123 | 0.1548 | 0 | 16.09 | 14.63 | 12.94 | True | 151 | 837.9 | 69.0 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=3 B=12 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.397 | 3023.7 | 2175.5 | 5.0916 | 3.47 | 1.6217 | 0.02091 | 8 of 9 | 0.04098 | 0.05152 | 0 | 15.76 | 15.23 | 12.9 | True | 151 | 837.9 | 100.2 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=3 B=12 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2125.635 / RC 2467.555 ps (16.09 %), C0->C4 C 1616.512 / RC 1853.056 ps (14.63 %), energy C 3.844 / RC 4.341 pJ (12.94 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2459.086 / RC 2846.557 ps (15.76 %), C0->C4 C 1878.037 / RC 2164.044 ps (15.23 %), energy C 3.773 / RC 4.26 pJ (12.9 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2123 | 2.1548 |
| n11 | 2.1375 | 2.082 |
| n12 | 3.296 | 3.2965 |
| n13 | 2.224 | 2.1675 |
| n14 | 2.1889 | 2.1326 |
| n2 | 3.2969 | 3.2983 |
| n20 | 3.299 | 3.2989 |
| n21 | 3.2989 | 3.299 |
| n22 | 3.2979 | 3.2981 |
| n23 | 3.2979 | 3.2982 |
| n25 | 2.2765 | 2.2187 |
| n26 | 2.2419 | 2.1846 |
| n27 | 3.299 | 3.2991 |
| n28 | 2.2429 | 2.1848 |
| n29 | 2.242 | 2.1845 |
| n3 | 3.2957 | 3.2972 |
| n5 | 2.17 | 2.1141 |
| n6 | 2.1689 | 2.1121 |
| n7 | 2.1501 | 2.0961 |
| n8 | 2.1226 | 2.0675 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2600 ps, C0->C4 1860 ps, 5.167 pJ/op (wall 69.0 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3024 ps, C0->C4 2175 ps, 5.092 pJ/op (wall 100.2 s)

Plots: csa4_hybrid_delays.png, csa4_hybrid_tt_worst.png, csa4_hybrid_ss_worst.png
