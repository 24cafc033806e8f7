# The pitch and abutment contract

Generated from `src/umpassadder/tech/pitch.py` (`contract_markdown()`); a test keeps
this file equal to it.  Why these numbers: see the module docstring.

| item | value |
|---|---|
| routing grid (met1 tracks in y, met2 columns in x) | 0.460 um |
| bit pitch = cell height = SITE height | 11 tracks = 5.060 um |
| SITE | umpa_hv_site, 0.460 x 5.060 um |
| column c centre | x = 0.230 + c * 0.460 um |
| met1 signal tracks | 1..9 at y = 0.230 + t * 0.460 um |
| VGND / VPWR rails | met1 0.480 um wide centred on y = 0 / y = H; li1 0.170 um under them |
| n-diffusion band | y = 0.655 .. 1.755 um |
| p-diffusion band | y = 3.005 .. 4.405 um |
| n-well | y = 2.385 .. 5.060 um (flush with VPWR edge) |
| poly-contact row | y = 2.270 .. 2.440 um |
| li1 channels | bottom 0.285..0.455, top 4.605..4.775 um |
| taps (tap cells and in-cell taps) | p-tap y = 0.200..0.650, n-tap y = 4.230..4.680 um |
| carry in / out | met2 at column 1 (x = 0.690 um), bottom edge in, top edge out |
| VPWR strap of a slice | met2 centred at x = 1.380 um, full height |
| cell edges | first and last column free of diffusion: any two cells abut |

Tracks over the bands used by cells for internal met1 stitches: n band (2, 3), gap (4, 5), p band (7, 8).
