# ripple4_hybrid: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

The layout of ripple4_hybrid is identical to that of ripple4_nmos (same cells, placement and routing), so it was simulated once and these are those runs.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 5.028 | 4528.1 | 3798.1 | 5.8488 | 4.4252 | 1.4235 | 0.0966 | 12 of 15 | 0.1359 | 0.1622 | 0 | 11.95 | 7.84 | 6.36 | True | 141 | 1368.6 | 230.7 | A=13 B=3 C0=1 -> A=0 B=14 C0=0 (C0->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.662 | 5224.1 | 4476.5 | 5.8077 | 4.3417 | 1.466 | 0.0317 | 12 of 15 | 0.04413 | 0.05195 | 0 | 7.59 | 7.06 | 5.88 | True | 141 | 1368.6 | 241.4 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (A2->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, side by side in one deck; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3626.832 / RC 4060.411 ps (11.95 %), C0->C4 C 3520.319 / RC 3796.357 ps (7.84 %), energy C 4.645 / RC 4.94 pJ (6.36 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4262.427 / RC 4585.805 ps (7.59 %), C0->C4 C 4182.938 / RC 4478.247 ps (7.06 %), energy C 4.582 / RC 4.852 pJ (5.88 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n13 | 3.2998 | 3.2997 |
| n14 | 2.2817 | 2.2268 |
| n15 | 2.2784 | 2.2251 |
| n17 | 3.2986 | 3.2989 |
| n18 | 3.2999 | 3.2999 |
| n19 | 2.279 | 2.2236 |
| n20 | 2.2793 | 2.225 |
| n3 | 3.2999 | 3.2998 |
| n4 | 2.3334 | 2.2719 |
| n5 | 2.2558 | 2.2049 |
| n7 | 3.2984 | 3.2988 |
| n8 | 3.2998 | 3.2998 |
| x10b.X | 3.2996 | 3.2997 |
| x11b.X | 3.2994 | 3.2995 |
| x12b.X | 3.2992 | 3.2992 |
| x16b.X | 3.2996 | 3.2997 |
| x1b.X | 3.2992 | 3.2996 |
| x2b.X | 3.2988 | 3.2992 |
| x6b.X | 3.2996 | 3.2995 |
| x9b.X | 3.2995 | 3.2997 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4528 ps, C0->C4 3798 ps, 5.849 pJ/op (wall 230.7 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 5224 ps, C0->C4 4477 ps, 5.808 pJ/op (wall 241.4 s)

Plots: ripple4_hybrid_delays.png, ripple4_hybrid_tt_worst.png, ripple4_hybrid_ss_worst.png
