# csa4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 3.093 | 2629.1 | 1808.9 | 4.9314 | 3.5296 | 1.4018 | 0.07518 | 11 of 14 | 0.1139 | 0.1317 | 0 | 18.91 | 19.38 | 15.82 | True | 128 | 837.9 | 77.5 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A3->S3) | A=13 B=2 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.646 | 3082.3 | 2087.0 | 4.8739 | 3.4709 | 1.4029 | 0.02512 | 11 of 14 | 0.03792 | 0.04384 | 0 | 18.51 | 16.49 | 16.06 | True | 128 | 837.9 | 80.6 | A=10 B=4 C0=1 -> A=5 B=11 C0=0 (A3->S3) | A=11 B=4 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1952.159 / RC 2321.289 ps (18.91 %), C0->C4 C 1515.278 / RC 1808.912 ps (19.38 %), energy C 3.554 / RC 4.117 pJ (15.82 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2261.721 / RC 2680.371 ps (18.51 %), C0->C4 C 1791.691 / RC 2087.206 ps (16.49 %), energy C 3.498 / RC 4.06 pJ (16.06 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n1 | 3.2998 | 3.2999 |
| n10 | 2.2176 | 2.1603 |
| n11 | 2.1469 | 2.0909 |
| n12 | 3.2955 | 3.2962 |
| n13 | 2.1983 | 2.1411 |
| n14 | 2.1939 | 2.1371 |
| n16 | 3.2998 | 3.2999 |
| n17 | 3.2999 | 3.2999 |
| n18 | 3.2997 | 3.2998 |
| n19 | 3.2998 | 3.2999 |
| n2 | 3.298 | 3.2983 |
| n20 | 3.2989 | 3.299 |
| n21 | 3.299 | 3.299 |
| n22 | 3.2978 | 3.2981 |
| n23 | 3.298 | 3.2984 |
| n25 | 2.2755 | 2.2179 |
| n26 | 2.2429 | 2.186 |
| n27 | 3.2989 | 3.2991 |
| n28 | 2.2346 | 2.178 |
| n29 | 2.2446 | 2.1874 |
| n3 | 3.2967 | 3.2972 |
| n4 | 3.3 | 3.3 |
| n5 | 2.1817 | 2.1251 |
| n6 | 2.178 | 2.1213 |
| n7 | 2.1356 | 2.0801 |
| n8 | 2.1354 | 2.0796 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2629 ps, C0->C4 1809 ps, 4.931 pJ/op (wall 77.5 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3082 ps, C0->C4 2087 ps, 4.874 pJ/op (wall 80.6 s)

Plots: csa4_nmos_delays.png, csa4_nmos_tt_worst.png, csa4_nmos_ss_worst.png
