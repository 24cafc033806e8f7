# The pitch and abutment contract (template v2)

Generated from `src/umpassadder/tech/pitch.py` (`contract_markdown()`); a test keeps
this file equal to it.  Why these numbers: see the module docstring.

| item | value |
|---|---|
| routing grid (met1 tracks in y, met2 columns in x) | 0.460 um |
| bit pitch = cell height = SITE height | 9 tracks = 4.140 um |
| SITE | umpa_hv_site, 0.460 x 4.140 um |
| column c (met2 track) | x = c * 0.460 um (site boundaries) |
| cell slots (contact strips, gates) | slot k at x = k * 0.460 um, k = 1 .. ncols - 1 |
| met1 signal tracks | 1..7 at y = 0.230 + t * 0.460 um |
| met3 tracks (slices) | at the y of met1 tracks 1, 3, 5, 7; 0.340 um wide |
| VGND / VPWR rails | met1 0.480 um wide centred on y = 0 / y = H; li1 0.170 um under them |
| n-diffusion band | y = 0.305 .. 1.405 um (islands stand on its bottom) |
| p-diffusion band | y = 2.175 .. 3.575 um (islands stand on its bottom) |
| n-well | y = 1.795 .. 4.140 um (flush with VPWR edge) |
| poly-contact row | y = 1.685 .. 1.855 um |
| li1 channels | bottom 0.285..0.455, top 3.685..3.855 um |
| taps (tap cell only) | p-tap y = 1.075..1.365, n-tap y = 2.970..3.760 um |
| carry in / out | met2 at column 1 (x = 0.460 um), bottom edge in, top edge out |
| VPWR strap of a slice | met2 centred at x = 1.380 um, full height |
| macro: carry-column met2 tracks | columns 1, 6, 8, 10, 12, 14 of a column slice (x = 0.460, 2.760, 3.680, 4.600, 5.520, 6.440 um): the carry chain on column 1, every other net that crosses a seam of the column on one of them for its whole run |
| macro: block / column seam | met1, in the row and on the track of the block's right port (the block's placement; the column slice's left port takes the same) |
| cell edges | diffusion >= 0.175 um and poly >= 0.125 um inside: any two cells abut, mirrored or not, with no empty column |

## Which rule binds each band

Every value is the relaxed one of the rule table (`tech/rules.py`: kit value + margin).

| band | nm | binding rule |
|---|---|---|
| bottom li1 channel | y 285..455 | li.3 LI_S above the VGND li1 rail, li.1 LI_W |
| n-diffusion contacts | y 735..1345 (1245 under a gap-track stitch) | bottom: li.3 LI_S + li.5 LI_ENC_LICON_1D above the channel; top: licon.5a DIFF_ENC_LICON, or li.3 LI_S below the gap track; 2 cuts (licon.1/.2) at least |
| n islands | stand on the band bottom | every n-diffusion faces a flipped row's across VGND at one distance, so the HVNTM implant Magic grows round both (hvntm.1/.2) merges cleanly |
| n-diffusion band | y 305..1405 | bottom: a WN_MAX (1100) gate's poly.8 POLY_EXT_GATE cap stays EDGE_POLY 125 (half poly.2 POLY_S) above VGND; top = bottom + WN_MAX, above the contacts |
| n-well bottom | y 1795 | difftap.9 MVNDIFF_NWELL_S above the n band (nwell.8 NWELL_S_HV / 2 is lower, so not binding) |
| poly-contact row | y 1685..1855 | licon.14 PCON_DIFF_S to n-diff, licon.9 PCON_PDIFF_S to p-diff; li.3 LI_S to contact li1 |
| p-diffusion band | y 2175..3575 | bottom: difftap.17 NWELL_ENC_MVPDIFF; WP_MAX 1400 up; top <= H - EDGE_DIFF |
| p-diffusion contacts | y 2235..3405 | licon.5a DIFF_ENC_LICON; li.3 LI_S + li.5 below the top channel |
| top li1 channel | y 3685..3855 | li.3 LI_S below the VPWR li1 rail |
| n-well top | y 4140 | flush with the VPWR edge: flipped rows merge their wells |
| cell edge (x) | diffusion >= 175 nm inside | half difftap.15a MVDIFF_S (rounded up to the grid): any two cells abut |
| tap cell p-tap | y 1075..1365 | top: difftap.20 MVPDIFF_PTAP_S below the p band (kept high, away from a flipped row's n-diff implants) |
| tap cell n-tap | y 2970..3760 | difftap.19 NWELL_ENC_MVNTAP inside the cell |

Tracks over the bands used by cells for internal met1 stitches: n band (1, 2), gap (3,), p band (5, 6).

## umpa_n2 on this template (why its area target stays unmet)

umpa_n2 keeps its select inverter inside, as the mission asks.  Its n band holds three islands that share no net: the inverter's nfet [VGND S SB] and the two pass nodes [D00 SB Y0 S D01] and [D11 S Y1 SB D10], 3 + 5 + 5 slots with a gap slot between islands (MVDIFF_S): 15 slots, 16 columns, 30.47 um^2.  Its p band holds only the inverter's pfet.  Studied for a narrower drawing without a smaller margin:

- the pass nfets cannot move into the p band (it is n-well); the inverter's pfet could stand over a node, but its nfet still needs its three n slots and a gap, so no column goes;
- the inverter's nfet shares no diffusion net with a node (its drain is SB, a gate net of the nodes), and two devices cannot stand one above the other in the one n band (every gate crosses the band);
- the two nodes share a data contact only when the netlist gives them one net, which the cell cannot assume (the slice placer shares such contacts between cells).

So umpa_n2 stays at 16 columns.  12 columns (22.85 um^2, within the target) are the two nodes alone: umpa_n2sb, whose select complement is a pin; the free p band of an NMOS node is what umpa_n1bsb uses for its keeper (12 columns where umpa_n1sb beside umpa_rinv_x1 takes 15).
