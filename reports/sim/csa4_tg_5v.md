# csa4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 1.919 | 1543.3 | 864.0 | 14.9081 | 10.0109 | 4.8972 | 0.2605 | 1 of 1 | 0.2051 | 0.2605 | 0 | 20.01 | 16.18 | 14.84 | True | 175 | 799.8 | 72.6 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (B3->S2) | A=13 B=2 C0=1 (C0 rise) |  |
| ss | PASS | rc | 8.0 | 7.2 | 2.262 | 1850.6 | 996.1 | 11.3718 | 7.4425 | 3.9293 | 0.0707 | 1 of 1 | 0.05541 | 0.0707 | 0 | 19.09 | 10.48 | 14.43 | True | 175 | 799.8 | 74.9 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (B3->S2) | A=15 B=0 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1279.191 / RC 1535.136 ps (20.01 %), C0->C4 C 743.52 / RC 863.811 ps (16.18 %), energy C 10.685 / RC 12.271 pJ (14.84 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1541.266 / RC 1835.53 ps (19.09 %), C0->C4 C 899.743 / RC 994.041 ps (10.48 %), energy C 8.17 / RC 9.349 pJ (14.43 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 1543 ps, C0->C4 864 ps, 14.908 pJ/op (wall 72.6 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 1851 ps, C0->C4 996 ps, 11.372 pJ/op (wall 74.9 s)

Plots: csa4_tg_5v_delays.png, csa4_tg_5v_tt_worst.png, csa4_tg_5v_ss_worst.png
