# csa4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 2.129 | 1721.1 | 1118.4 | 13.3889 | 9.6397 | 3.7493 | 0.1126 | 8 of 9 | 0.2099 | 0.2555 | 0 | 20.45 | 15.63 | 12.76 | True | 147 | 693.2 | 68.9 | A=13 B=12 C0=1 -> A=2 B=2 C0=1 (A3->S2) | A=7 B=8 C0=1 (C0 rise) |  |
| ss | PASS | rc | 8.0 | 7.2 | 2.557 | 2106.9 | 1377.1 | 10.2633 | 7.2576 | 3.0057 | 0.0304 | 8 of 9 | 0.05733 | 0.06983 | 0 | 19.63 | 14.79 | 12.62 | True | 147 | 693.2 | 66.2 | A=13 B=12 C0=1 -> A=2 B=2 C0=1 (A3->S2) | A=7 B=8 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1376.679 / RC 1658.235 ps (20.45 %), C0->C4 C 964.442 / RC 1115.157 ps (15.63 %), energy C 9.865 / RC 11.124 pJ (12.76 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1674.557 / RC 2003.318 ps (19.63 %), C0->C4 C 1196.341 / RC 1373.239 ps (14.79 %), energy C 7.587 / RC 8.544 pJ (12.62 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 3.7439 | 3.2109 |
| n11 | 3.6666 | 3.1371 |
| n12 | 4.9967 | 4.4957 |
| n13 | 3.7482 | 3.2219 |
| n14 | 3.7229 | 3.1902 |
| n2 | 4.9992 | 4.4989 |
| n25 | 3.8083 | 3.2756 |
| n26 | 3.7838 | 3.2498 |
| n27 | 4.9993 | 4.4991 |
| n28 | 3.7763 | 3.2441 |
| n29 | 3.7696 | 3.2374 |
| n3 | 4.9976 | 4.4969 |
| n5 | 3.6993 | 3.1703 |
| n6 | 3.6897 | 3.1599 |
| n7 | 3.6607 | 3.1335 |
| n8 | 3.6519 | 3.1228 |
| x20b.X | 4.9991 | 4.499 |
| x21b.X | 4.9992 | 4.499 |
| x22b.X | 4.9987 | 4.4983 |
| x23b.X | 4.9985 | 4.4983 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 1721 ps, C0->C4 1118 ps, 13.389 pJ/op (wall 68.9 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 2107 ps, C0->C4 1377 ps, 10.263 pJ/op (wall 66.2 s)

Plots: csa4_hybrid_5v_delays.png, csa4_hybrid_5v_tt_worst.png, csa4_hybrid_5v_ss_worst.png
