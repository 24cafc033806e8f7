# ripple4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 3.3 V at tt, 3.3 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 12.0 | 10.8 | 4.554 | 4079.3 | 3708.4 | 6.0783 | 4.5307 | 1.5476 | 0.1292 | 1 of 1 | 0.1153 | 0.1378 | 0 | 18.13 | 18.13 | 14.23 | True | 149 | 639.9 | 109.7 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 16.0 | 14.4 | 5.178 | 4660.5 | 4273.0 | 6.004 | 4.4223 | 1.5817 | 0.04308 | 1 of 1 | 0.03845 | 0.04594 | 0 | 17.5 | 17.5 | 14.24 | True | 149 | 639.9 | 108.3 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3139.116 / RC 3708.394 ps (18.13 %), C0->C4 C 3139.116 / RC 3708.394 ps (18.13 %), energy C 4.567 / RC 5.217 pJ (14.23 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 3636.462 / RC 4272.911 ps (17.5 %), C0->C4 C 3636.462 / RC 4272.911 ps (17.5 %), energy C 4.469 / RC 5.105 pJ (14.24 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 4079 ps, C0->C4 3708 ps, 6.078 pJ/op (wall 109.7 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 4660 ps, C0->C4 4273 ps, 6.004 pJ/op (wall 108.3 s)

Plots: ripple4_tg_delays.png, ripple4_tg_tt_worst.png, ripple4_tg_ss_worst.png
