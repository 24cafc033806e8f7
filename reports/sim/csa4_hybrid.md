# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.27 | 2823.8 | 1876.7 | 5.1866 | 3.58 | 1.6066 | 0.06239 | 8 of 9 | 0.1197 | 0.1462 | 0 | 18.2 | 12.6 | 12.34 | True | 147 | 693.2 | 55.9 | A=13 B=12 C0=1 -> A=2 B=2 C0=1 (A3->S2) | A=7 B=8 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.75 | 3280.0 | 2183.4 | 5.1152 | 3.5035 | 1.6117 | 0.02089 | 8 of 9 | 0.0399 | 0.04867 | 0 | 17.8 | 12.77 | 12.2 | True | 147 | 693.2 | 97.4 | A=13 B=12 C0=1 -> A=2 B=2 C0=1 (A3->S2) | A=7 B=8 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2238.494 / RC 2645.818 ps (18.2 %), C0->C4 C 1666.25 / RC 1876.254 ps (12.6 %), energy C 3.847 / RC 4.322 pJ (12.34 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2590.743 / RC 3051.793 ps (17.8 %), C0->C4 C 1934.289 / RC 2181.367 ps (12.77 %), energy C 3.787 / RC 4.249 pJ (12.2 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2006 | 2.144 |
| n11 | 2.1346 | 2.0789 |
| n12 | 3.2944 | 3.2953 |
| n13 | 2.2206 | 2.1637 |
| n14 | 2.1824 | 2.126 |
| n2 | 3.2973 | 3.2983 |
| n25 | 2.2659 | 2.2093 |
| n26 | 2.2377 | 2.1803 |
| n27 | 3.2988 | 3.299 |
| n28 | 2.2348 | 2.1782 |
| n29 | 2.2259 | 2.169 |
| n3 | 3.2956 | 3.2968 |
| n5 | 2.1678 | 2.1115 |
| n6 | 2.1549 | 2.099 |
| n7 | 2.1345 | 2.0801 |
| n8 | 2.1211 | 2.0658 |
| x20b.X | 3.2987 | 3.2989 |
| x21b.X | 3.2987 | 3.299 |
| x22b.X | 3.298 | 3.2982 |
| x23b.X | 3.2977 | 3.298 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2824 ps, C0->C4 1877 ps, 5.187 pJ/op (wall 55.9 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3280 ps, C0->C4 2183 ps, 5.115 pJ/op (wall 97.4 s)

Plots: csa4_hybrid_delays.png, csa4_hybrid_tt_worst.png, csa4_hybrid_ss_worst.png
