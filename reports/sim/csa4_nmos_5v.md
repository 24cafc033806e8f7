# csa4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 1.906 | 1548.0 | 1090.5 | 12.2665 | 8.7769 | 3.4896 | 0.1325 | 11 of 14 | 0.198 | 0.227 | 0 | 18.72 | 12.65 | 11.14 | True | 128 | 716.1 | 57.2 | A=15 B=6 C0=1 -> A=0 B=8 C0=1 (A1->S2) | A=10 B=5 C0=0 (C0 fall) |  |
| ss | PASS | rc | 8.0 | 7.2 | 2.281 | 1878.2 | 1280.9 | 9.4865 | 6.6846 | 2.8019 | 0.03614 | 11 of 14 | 0.05425 | 0.06249 | 0 | 17.47 | 12.02 | 11.36 | True | 128 | 716.1 | 55.9 | A=2 B=4 C0=1 -> A=13 B=11 C0=0 (A1->S2) | A=10 B=5 C0=0 (C0 fall) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1292.647 / RC 1534.591 ps (18.72 %), C0->C4 C 958.468 / RC 1079.739 ps (12.65 %), energy C 9.003 / RC 10.006 pJ (11.14 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1517.075 / RC 1782.168 ps (17.47 %), C0->C4 C 1133.771 / RC 1270.06 ps (12.02 %), energy C 6.968 / RC 7.76 pJ (11.36 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n10 | 3.7568 | 3.2237 |
| n11 | 3.6712 | 3.141 |
| n12 | 4.9969 | 4.496 |
| n13 | 3.728 | 3.1956 |
| n14 | 3.7262 | 3.1929 |
| n18 | 4.9997 | 4.4996 |
| n25 | 3.8086 | 3.276 |
| n26 | 3.7787 | 3.2458 |
| n27 | 4.9992 | 4.4991 |
| n28 | 3.7856 | 3.2528 |
| n29 | 3.778 | 3.2457 |
| n4 | 4.9998 | 4.4999 |
| n5 | 3.7102 | 3.1803 |
| n6 | 3.7138 | 3.1842 |
| n7 | 3.6589 | 3.129 |
| n8 | 3.6585 | 3.1285 |
| x16b.X | 4.9997 | 4.4998 |
| x17b.X | 4.9997 | 4.4997 |
| x19b.X | 4.9997 | 4.4998 |
| x1b.X | 4.9998 | 4.4997 |
| x20b.X | 4.9989 | 4.4989 |
| x21b.X | 4.9989 | 4.499 |
| x22b.X | 4.9984 | 4.498 |
| x23b.X | 4.9982 | 4.498 |
| x2b.X | 4.9987 | 4.4985 |
| x3b.X | 4.9977 | 4.4969 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 1548 ps, C0->C4 1090 ps, 12.267 pJ/op (wall 57.2 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 1878 ps, C0->C4 1281 ps, 9.486 pJ/op (wall 55.9 s)

Plots: csa4_nmos_5v_delays.png, csa4_nmos_5v_tt_worst.png, csa4_nmos_5v_ss_worst.png
