# mirror4: all 512 vectors on the extracted layout

Produced by `umpassadder sim` (src/umpassadder/sim/slicesim.py; method in its docstring). Conditions: SKY130 g5v0d10v5, VDD 5 V at tt, 4.5 V at ss, T 27 C; Magic hierarchical extraction with C; inputs: ideal source, 100 ps edge, through a umpa_inv_x1 each (own supply); 20 fF on each output; outputs sampled at 90% of the period and checked against A + B + C0 (within 10% VDD of the rail).
Delay: first changing slice input pin at VDD/2 to the last output crossing VDD/2 in that vector. Energy per operation: slice VPWR plus what the drivers deliver into the slice inputs, averaged over the 512 vectors. Keeper static: DC I(VPWR) in the state with the most keepers on. Leakage: DC I(VPWR), mean (and max) over 8 static states.

| corner | ok | netlist | period_ns | sample_ns | settle_ns | delay_ps | c0_c4_ps | energy_pJ | energy_vpwr_pJ | energy_inputs_pJ | keeper_static_nA | keepers_on | leak_nA | leak_max_nA | failing_vectors | rc_delay_pct | rc_c0_c4_pct | rc_energy_pct | rc_used | devices | area_um2 | wall_s | worst_vector | c0_c4_vector | split_nets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PASS | rc | 8.0 | 7.2 | 1.999 | 1645.5 | 1475.5 | 7.3057 | 4.7086 | 2.597 | 0.0766 | 0 of 0 | 0.07828 | 0.08402 | 0 | 2.3 | 1.68 | 1.45 | True | 112 | 304.7 | 47.6 | A=5 B=11 C0=0 -> A=8 B=6 C0=1 (B0->S3) | A=0 B=15 C0=0 (C0 fall) |  |
| ss | PASS | c | 8.0 | 7.2 | 2.229 | 1869.9 | 1698.0 | 5.6257 | 3.6465 | 1.9793 | 0.02218 | 0 of 0 | 0.0218 | 0.02341 | 0 | 1.5 | 0.87 | 0.81 | False | 112 | 304.7 | 35.0 | A=10 B=5 C0=1 -> A=4 B=10 C0=1 (B0->S3) | A=0 B=15 C0=0 (C0 fall) |  |

## Parasitic R

A short sequence runs on the C extraction, the RC extraction and the RC extraction without the VGND/VPWR resistor mesh, in parallel processes; the full run uses RC if RC moves the worst delay, the C0->C4 delay or the energy by more than 2 % (and drops the rail mesh only if that moves nothing by more than 0.5 %). If C is kept, the worst transitions of the full run are re-run on C and RC to confirm.

- tt (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1578.116 / RC 1614.449 ps (2.3 %), C0->C4 C 1451.188 / RC 1475.543 ps (1.68 %), energy C 6.494 / RC 6.588 pJ (1.45 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on RC (rail mesh dropped).
- ss (18 steps: the first vectors of the order + 6 C0 arc steps): worst delay C 1847.369 / RC 1875.094 ps (1.5 %), C0->C4 C 1698.007 / RC 1712.711 ps (0.87 %), energy C 5.085 / RC 5.127 pJ (0.81 %); RC with the VGND/VPWR resistor mesh dropped differs from full RC by at most 0.0 % -> full run on C.
- ss: C chosen; worst transitions re-run on C and RC: 1.95 % (limit 2 %).

Vector order: each vector follows the unused vector whose outputs differ most; outputs changed per step: 5 of 5 in 496 steps, 4 of 5 in 15 steps (the optimum: all five flip only between output words s and 31 - s).

## Reduced-swing nodes: minimum high level (V) at the sample point

Outputs of NMOS pass cells (umpa_n1/umpa_n2), TG outputs fed by them, and the internal pass node X of umpa_n1b, read at the sample point of every vector where the node is 1; nodes that drive a restoring inverter are pulled to VDD by its keeper.

| node | tt | ss |
|---|---|---|

## Result per corner

- tt: PASS: 512 vectors + 48 C0 arcs ok at tt: delay 1646 ps, C0->C4 1476 ps, 7.306 pJ/op (wall 47.6 s)
- ss: PASS: 512 vectors + 48 C0 arcs ok at ss: delay 1870 ps, C0->C4 1698 ps, 5.626 pJ/op (wall 35.0 s)

Plots: mirror4_5v_delays.png, mirror4_5v_tt_worst.png, mirror4_5v_ss_worst.png
