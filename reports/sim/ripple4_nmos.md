# ripple4_nmos: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.878 | 4517.5 | 3981.5 | 5.8305 | 4.5287 | 1.3018 | 0.0889 | 12 of 15 | 0.1198 | 0.136 | 0 | 17.4 | 17.35 | 13.45 | True | 123 | 792.2 | 90.4 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (A2->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.645 | 5302.1 | 4721.4 | 5.7554 | 4.4552 | 1.3002 | 0.02966 | 12 of 15 | 0.03989 | 0.04524 | 0 | 16.9 | 16.83 | 13.12 | True | 123 | 792.2 | 98.3 | A=4 B=10 C0=1 -> A=11 B=5 C0=0 (A2->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3437.298 / RC 4035.494 ps (17.4 %), C0->C4 C 3392.753 / RC 3981.535 ps (17.35 %), energy C 4.316 / RC 4.896 pJ (13.45 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 4064.818 / RC 4751.774 ps (16.9 %), C0->C4 C 4041.373 / RC 4721.401 ps (16.83 %), energy C 4.254 / RC 4.812 pJ (13.12 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|
| n1 | 3.2998 | 3.2997 |
| n10 | 3.2998 | 3.2999 |
| n11 | 3.2998 | 3.2998 |
| n12 | 3.2994 | 3.2996 |
| n13 | 3.2999 | 3.2999 |
| n14 | 2.2789 | 2.2243 |
| n15 | 2.2766 | 2.2229 |
| n16 | 3.2998 | 3.2999 |
| n17 | 3.2985 | 3.2988 |
| n18 | 3.3 | 3.2999 |
| n19 | 2.2832 | 2.2275 |
| n2 | 3.2993 | 3.2995 |
| n20 | 2.2806 | 2.2261 |
| n3 | 3.2999 | 3.2999 |
| n4 | 2.2852 | 2.232 |
| n5 | 2.2655 | 2.2138 |
| n6 | 3.2998 | 3.2997 |
| n7 | 3.2988 | 3.2991 |
| n8 | 3.2999 | 3.2998 |
| n9 | 3.2998 | 3.2998 |

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4518 ps, C0->C4 3982 ps, 5.831 pJ/op (wall 90.4 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 5302 ps, C0->C4 4721 ps, 5.755 pJ/op (wall 98.3 s)

Plots: ripple4_nmos_delays.png, ripple4_nmos_tt_worst.png, ripple4_nmos_ss_worst.png
