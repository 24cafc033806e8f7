# ripple4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.578 | 4100.1 | 3864.8 | 5.5567 | 4.267 | 1.2897 | 0.08033 | 9 of 11 | 0.1177 | 0.136 | 0 | 11.42 | 9.71 | 11.01 | True | 127 | 639.9 | 63.9 | A=15 B=8 C0=0 -> A=2 B=5 C0=1 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.408 | 4852.9 | 4593.2 | 5.5023 | 4.1858 | 1.3165 | 0.02681 | 9 of 11 | 0.0392 | 0.04527 | 0 | 8.68 | 8.68 | 10.94 | True | 127 | 639.9 | 63.9 | A=15 B=8 C0=0 -> A=2 B=5 C0=1 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3534.506 / RC 3938.132 ps (11.42 %), C0->C4 C 3522.651 / RC 3864.857 ps (9.71 %), energy C 4.252 / RC 4.72 pJ (11.01 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4220.377 / RC 4586.566 ps (8.68 %), C0->C4 C 4220.377 / RC 4586.566 ps (8.68 %), energy C 4.177 / RC 4.634 pJ (10.94 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 3.2999 | 3.2999 |
| n14 | 2.254 | 2.1998 |
| n15 | 2.2431 | 2.1911 |
| n17 | 3.2975 | 3.2981 |
| n19 | 2.2868 | 2.2299 |
| n20 | 2.268 | 2.2146 |
| n3 | 3.2999 | 3.2999 |
| n4 | 2.2596 | 2.2065 |
| n5 | 2.2698 | 2.2174 |
| n7 | 3.2986 | 3.2989 |
| x10b.X | 3.2998 | 3.2998 |
| x11b.X | 3.2998 | 3.2997 |
| x12b.X | 3.2989 | 3.2989 |
| x1b.X | 3.2997 | 3.2996 |
| x2b.X | 3.2992 | 3.2991 |
| x9b.X | 3.2997 | 3.2997 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4100 ps, C0->C4 3865 ps, 5.557 pJ/op (wall 63.9 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 4853 ps, C0->C4 4593 ps, 5.502 pJ/op (wall 63.9 s)

Plots: ripple4_hybrid_delays.png, ripple4_hybrid_tt_worst.png, ripple4_hybrid_ss_worst.png
