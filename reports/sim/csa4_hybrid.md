# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.227 | 2843.3 | 1927.4 | 5.4184 | 3.6891 | 1.7292 | 0.06236 | 8 of 9 | 0.1122 | 0.1376 | 0 | 18.71 | 17.83 | 15.04 | True | 143 | 822.7 | 88.7 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=11 B=4 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.625 | 3300.5 | 2283.2 | 5.3468 | 3.6194 | 1.7275 | 0.02088 | 8 of 9 | 0.03741 | 0.04582 | 0 | 18.34 | 20.1 | 14.72 | True | 143 | 822.7 | 122.9 | A=13 B=8 C0=1 -> A=2 B=6 C0=1 (A3->S2) | A=9 B=6 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2099.133 / RC 2491.875 ps (18.71 %), C0->C4 C 1633.35 / RC 1924.517 ps (17.83 %), energy C 3.87 / RC 4.452 pJ (15.04 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2426.569 / RC 2871.688 ps (18.34 %), C0->C4 C 1900.065 / RC 2282.043 ps (20.1 %), energy C 3.813 / RC 4.374 pJ (14.72 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 2.2085 | 2.1516 |
| n11 | 2.1285 | 2.0732 |
| n12 | 3.2948 | 3.2958 |
| n13 | 2.2034 | 2.1458 |
| n14 | 2.1746 | 2.1184 |
| n2 | 3.2979 | 3.2987 |
| n20 | 3.2991 | 3.2992 |
| n21 | 3.299 | 3.2991 |
| n22 | 3.298 | 3.2983 |
| n23 | 3.2979 | 3.2982 |
| n25 | 2.2765 | 2.2189 |
| n26 | 2.244 | 2.1869 |
| n27 | 3.2989 | 3.2991 |
| n28 | 2.2432 | 2.1856 |
| n29 | 2.2267 | 2.1705 |
| n3 | 3.2925 | 3.2958 |
| n5 | 2.1633 | 2.1073 |
| n6 | 2.1628 | 2.1066 |
| n7 | 2.1327 | 2.078 |
| n8 | 2.1124 | 2.0576 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2843 ps, C0->C4 1927 ps, 5.418 pJ/op (wall 88.7 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3301 ps, C0->C4 2283 ps, 5.347 pJ/op (wall 122.9 s)

Plots: csa4_hybrid_delays.png, csa4_hybrid_tt_worst.png, csa4_hybrid_ss_worst.png
