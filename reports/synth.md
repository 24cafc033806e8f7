# Synthesised adders on our own cells

Written by `umpassadder synth` (src/umpassadder/views/synth.py).  yosys maps a registered adder (flops on a, b, ci and on s, co) onto our Liberty (lib/umpa_hv/lib/umpa_hv_tt_3v30.lib) and nothing else; cells marked dont_use are not used.  abc maps for area (no delay target).  OpenSTA: worst register-to-register path (clock to Q + logic + setup) with a clock on CLK, 0.216 ns input transition, 10 fF on every output: the minimum clock period.

| architecture | bits | cells | area um^2 (cells) | transistors | min clock period ns |
|---|---|---|---|---|---|
| ripple | 32 | 194 | 7541.4 | 2984 | 12.927 |
| brent-kung | 32 | 194 | 7541.4 | 2984 | 12.729 |
| kogge-stone | 32 | 352 | 9148.7 | 3512 | 6.573 |
| sklansky | 32 | 194 | 7541.4 | 2984 | 12.739 |
| han-carlson | 32 | 262 | 8204.1 | 3196 | 8.406 |

## Placed and routed (OpenROAD from lib/umpa_hv/, Magic merge)

| architecture | core um | cells placed | drt violations | latch-up taps | Magic DRC | LVS | kit deck |
|---|---|---|---|---|---|---|---|
| ripple | 127.0 x 132.5 | 4618 | 0 | PASS: 194 cells within 10.0 um of a tap in their row | PASS: reg_add32_ripple: DRC clean | PASS: reg_add32_ripple: LVS match | PASS: 0 violations (236 rule categories ran) |
| brent-kung | 127.0 x 132.5 | 4618 | 0 | PASS: 194 cells within 10.0 um of a tap in their row | PASS: reg_add32_brent_kung: DRC clean | PASS: reg_add32_brent_kung: LVS match | PASS: 0 violations (236 rule categories ran) |
| kogge-stone | 136.6 x 149.0 | 5736 | 0 | PASS: 352 cells within 10.0 um of a tap in their row | PASS: reg_add32_kogge_stone: DRC clean | PASS: reg_add32_kogge_stone: LVS match | PASS: 0 violations (236 rule categories ran) |
| sklansky | 127.0 x 132.5 | 4618 | 0 | PASS: 194 cells within 10.0 um of a tap in their row | PASS: reg_add32_sklansky: DRC clean | PASS: reg_add32_sklansky: LVS match | PASS: 0 violations (236 rule categories ran) |
| han-carlson | 129.7 x 140.8 | 5066 | 0 | PASS: 262 cells within 10.0 um of a tap in their row | PASS: reg_add32_han_carlson: DRC clean | PASS: reg_add32_han_carlson: LVS match | PASS: 0 violations (236 rule categories ran) |

Same cells and area (abc's area mapping rebuilt the carry chain the same way): ripple = brent-kung, ripple = sklansky, brent-kung = sklansky.

## Cells used

- ripple: umpa_dfxtp_x1 98, umpa_maj3_x1 32, umpa_xnor2_x1 64
- brent-kung: umpa_dfxtp_x1 98, umpa_maj3_x1 32, umpa_xnor2_x1 64
- kogge-stone: umpa_aoi21_x1 18, umpa_aoi22_x1 4, umpa_dfxtp_x1 98, umpa_inv_x1 25, umpa_maj3_x1 7, umpa_nand2_x1 46, umpa_nand3_x1 6, umpa_nor2_x1 47, umpa_nor3_x1 4, umpa_oai21_x1 29, umpa_oai22_x1 4, umpa_xnor2_x1 46, umpa_xor2_x1 18
- sklansky: umpa_dfxtp_x1 98, umpa_maj3_x1 32, umpa_xnor2_x1 64
- han-carlson: umpa_aoi21_x1 10, umpa_aoi22_x1 3, umpa_dfxtp_x1 98, umpa_inv_x1 11, umpa_maj3_x1 19, umpa_nand2_x1 18, umpa_nand3_x1 4, umpa_nor2_x1 20, umpa_nor3_x1 1, umpa_oai21_x1 15, umpa_xnor2_x1 57, umpa_xor2_x1 6
