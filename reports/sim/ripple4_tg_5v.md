# ripple4_tg: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 2.998 | 2621.1 | 2352.7 | 15.8804 | 12.4006 | 3.4798 | 0.2292 | 1 of 1 | 0.2049 | 0.2435 | 0 | 21.73 | 20.29 | 15.24 | True | 149 | 639.9 | 74.4 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |
| ss | PASS | rc | 10.0 | 9.0 | 3.544 | 3158.6 | 2840.0 | 12.1506 | 9.3135 | 2.8371 | 0.06225 | 1 of 1 | 0.0556 | 0.06626 | 0 | 20.52 | 19.41 | 14.61 | True | 149 | 639.9 | 77.6 | A=10 B=12 C0=1 -> A=1 B=7 C0=0 (A3->S3) | A=1 B=14 C0=1 (C0 rise) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2073.573 / RC 2524.147 ps (21.73 %), C0->C4 C 1955.876 / RC 2352.713 ps (20.29 %), energy C 12.023 / RC 13.855 pJ (15.24 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 2435.473 / RC 2935.179 ps (20.52 %), C0->C4 C 2378.339 / RC 2839.969 ps (19.41 %), energy C 9.187 / RC 10.529 pJ (14.61 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 2621 ps, C0->C4 2353 ps, 15.880 pJ/op (wall 74.4 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 3159 ps, C0->C4 2840 ps, 12.151 pJ/op (wall 77.6 s)

Plots: ripple4_tg_5v_delays.png, ripple4_tg_5v_tt_worst.png, ripple4_tg_5v_ss_worst.png
