# generators: the unleak 3.3 V row cells

`python -m generators.build --out DIR` writes `DIR/<cell>.gds` for each cell of the library's list
(`config/library.yaml`: hv_inv_1, hv_buf_4, hv_clkbuf_8, hv_tap, hv_fill_1, hv_fill_2),
`DIR/unleak_hv.gds` (every cell as a top cell), `DIR/arrays.gds` (top cells: each comb cell alone between
two hv_tap, `row_tap_inv_tap`, `row_tap_buf_4_tap`, `row_tap_clkbuf_8_tap`; `row_tap_fill_inv_tap`; and
`abut_array`, every ordered pairing of the library's cells in every orientation pair of a row), the
parent netlists `DIR/<array>.cdl`, and `DIR/geometry.yaml` (the numbers below, as the build used them).

Every number is derived at run time from the template (`template/template.yaml`), the rule file
(`config/unleak.yaml`) and the kit rules (`unleak.kit.rule`); `generators/row.py` states how.
The values below are those of the current template and kit.

## Row (all cells; the fill cells draw only its bands, see below), um, y from the VSS row edge

| item | value | from |
| --- | --- | --- |
| height | 7.56 | template: 18 Metal1 tracks = 2 kit core sites |
| site width | 0.48 | template (Metal2 pitch) |
| Metal1 VSS band | y -0.22 .. 0.55, full width | rail 0.44 centred on y = 0, widened to cover the ring contacts (Cont + M1.c1) |
| Metal1 VDD band | y 7.01 .. 7.78, full width | rail centred on y = 7.56, widened over the well-tie contacts |
| Activ inset from the left/right cell edge | 0.105 | Act.b / 2: Activ of neighbours never touches (each cell keeps its own tie devices) |
| Activ inset from the row edges | 0.27 | TGO.a: ThickGateOx ends exactly at the row edges |
| ThickGateOx | x -0.165 .. W + 0.165, y 0 .. 7.56 | merges with the neighbours' |
| guard ring bottom segment (p+, Cont) | y 0.27 .. 0.57 | |
| guard ring top segment (p+, no Cont, no Metal1) | y 2.86 .. 3.16 | NW.f1 below the NWell |
| pSD over the ring | y 0 .. 3.19, full width, hole 0.03 inside the ring | template psd.ring_top; pSD.c1 |
| NWell | y 3.78 .. 7.91, x -0.515 .. W + 0.515 | template nwell.bottom / top_overhang; NW.e1 around the well tie |
| pSD over the PMOS | y 4.00 .. 6.96, full width | template psd.pmos_bottom / pmos_top |
| n+ well tie (ntap1) | y 6.99 .. 7.29, x 0.105 .. W - 0.105 | TEXT 63/0 `well` |
| NMOS Activ window | y 1.00 .. 2.43 | pSD.j1 from the ring's pSD; 2 x NW.d1 from the NWell |
| PMOS Activ window | y 4.40 .. 6.56 | NW.c1 in the NWell, pSD.i1 in its pSD band |

Each cell's guard ring (p+ Activ in the pSD band) is a closed ring inside the cell, marked as a
kit `ptap1` device (Substrate 40/0 on the ring only, TEXT 63/0 `sub!`), tied to VSS through the
Cont of its bottom segment under the VSS band. Rings of neighbouring cells do not touch (0.21 apart):
in the kit's LVS a ptap1 device's A and P are those of its connected tie region, so touching rings
would become one device whose area differs from the sum in the schematic.

## hv_inv_1 (W = 2.40 um, 5 sites)

NMOS W 1.0 L 0.45 (Gat.a3) at x 0.615 .. 1.745, y 1.00 .. 2.00, gate x 0.955 .. 1.405, gate Cont
above the Activ. PMOS W 2.0 L 0.40 (Gat.a4) at x 0.615 .. 1.745, y 4.56 .. 6.56, gate x 0.98 .. 1.38,
gate Cont below the Activ. Ring x 0.105 .. 2.255 (hole 0.405 .. 1.955), y 0.27 .. 3.16.
Pins (Metal1, 8/2 and label 8/25): A = line x 1.095 .. 1.305 (on the Metal2 track x = 1.20),
y 2.09 .. 4.47, and pad x 0.095 .. 1.305, y 3.565 .. 3.855 (tracks 0.24, 0.72); Y = line
x 1.515 .. 1.785 (track 1.68), y 1.03 .. 6.54, and pad to x 2.305 (track 2.16).

## hv_buf_4, hv_clkbuf_8 (two-stage buffers, X = A; `generators/hv_buf.py`)

Stage 1 (A -> n1) and stage 2 (n1 -> X) are inverters in fingers (S G D G S ...), the sizes in one
table, `SIZES`, of the generator. NMOS of both stages in one closed p+ guard ring, PMOS in the NWell;
the NMOS and PMOS gates of a finger on one centre line, gate pitch L(NMOS) + Cnt.f + Cnt.a + Cnt.f =
0.83 um for both rows; Activ ends Cnt.c + Cnt.a + Cnt.f = 0.34 um past the outer gates.

| cell | W | stage 1 | stage 2 |
| --- | --- | --- | --- |
| hv_buf_4 | 6.24 um, 13 sites | 1 finger, N 1.0 / P 2.0 um | 4 fingers, N 1.0 / P 2.0 um each |
| hv_clkbuf_8 | 10.08 um, 21 sites | 2 fingers, N 0.9 / P 2.16 um each | 8 fingers, N 0.9 / P 2.16 um each |

- An odd number of stage-1 fingers ends on its drain (n1): stage 2 then has its own Activ, Act.b away
  (hv_buf_4: Activ x 0.615 .. 1.745 and 1.955 .. 5.575). An even number ends on a source, shared with
  stage 2's first source when both stages have the same W (hv_clkbuf_8: one Activ x 0.615 .. 9.215).
- NMOS at the bottom of its window (y from 1.00), PMOS at the top of its window (up to y 6.56).
- Gates of a stage joined by a GatPoly bar above the NMOS Activ and one below the PMOS Activ, each with
  one gate Cont on the stage's first finger; the NMOS and PMOS gates are separate polys (GatPoly never
  crosses the ring), joined in Metal1. The gate Cont lie Cnt.e from the Activ, or farther where the
  Metal1 over them must keep M1.b from the source columns' Metal1 below (above) them.
- Sources: Metal1 stubs to the rails. Drains: vertical Metal1 strips over the Cont column from the
  NMOS to the PMOS. n1: stage 1's drain strip joined to stage 2's gate Cont by Metal1 stubs at both gate
  Cont levels. A: stage 1's gate Cont joined by a line on the Metal2 track x = 1.20, with a pad to the
  tracks 0.24 and 0.72. X: the drain strips joined by a bar between the devices, across several tracks.
  The A pad and the X bar lie above the ring's top segment (hv_buf_4 y 3.505 .. 3.795, hv_clkbuf_8
  y 3.46 .. 3.75).
- The ring's top segment carries a Cont under a 0.30 x 0.30 um Metal1 island (kit M1.d area) above
  each source column where the island keeps M1.b from all other Metal1: without them the top segment of
  a wide ring lies farther than the kit's LU.d1 (6 um of substrate tie Activ beyond a Cont) from the
  Cont of the bottom segment (one LU.d1 error on hv_clkbuf_8). The islands are on the ring's net (VSS)
  through the ring only, not part of a pin; the LEF lists them as OBS.
- Largest W per finger the plan fits in the row windows (`max_finger_widths`): NMOS 1.385 um (the
  NMOS gate bar and its Cont must stay Gat.d below the ring's top segment), PMOS 2.16 um (the full
  PMOS window).

## hv_tap (W = 0.96 um, 2 sites)

The row bands plus a solid p+ tie (ptap1) x 0.105 .. 0.855, y 0.27 .. 3.16 with two Cont under the
VSS band, and the n+ well tie (ntap1) x 0.105 .. 0.855. One site (0.48) cannot hold a tie strip with
one Cont (Cnt.a + 2 Cnt.c = 0.30) inset 0.105 from both edges.

## hv_fill_1, hv_fill_2 (fill: W = 0.48 um, 1 site; W = 0.96 um, 2 sites)

`generators/hv_fill.py`, `hv_fill(sites)`: the row's continuous bands and nothing else, so that a
fill between two cells continues what each of them draws edge to edge (`generators/draw.py`,
`row_bands`, which the other cells draw as well):

| item | value | from |
| --- | --- | --- |
| Metal1 VSS band | y -0.22 .. 0.55, x 0 .. W | the row's VSS band (pin VSS, label at W/2, y 0) |
| Metal1 VDD band | y 7.01 .. 7.78, x 0 .. W | the row's VDD band (pin VDD, label at W/2, y 7.56) |
| NWell | y 3.78 .. 7.91, x -0.515 .. W + 0.515 | the row's NWell and side overhang |
| ThickGateOx | y 0 .. 7.56, x -0.19 .. W + 0.19 (1 site), -0.165 .. W + 0.165 (2 sites) | see below |
| pSD over the ring region | y 0 .. 3.19, x 0 .. W | as hv_tap draws it (template psd.ring_top) |
| pSD over the PMOS region | y 4.00 .. 6.96, x 0 .. W | template psd.pmos_bottom / pmos_top |
| prBoundary | 0 .. W, 0 .. 7.56 | 189/0 and 189/4 |

No Activ, GatPoly, Cont, Substrate or tie text: no device and no tie, and the CDL
(`cells/hv_fill_N/hv_fill_N.cdl`) holds no device line. ThickGateOx overhangs each side by the row's
0.165 um (TGO.a - the Activ inset), or by more when the cell alone would be narrower than the kit's TGO.f
(minimum ThickGateOx width, 0.86 um): half the shortfall, rounded up to the kit grid (`fill_tgo_overhang`). A
1-site fill with the row's overhang is 0.81 um wide and fails TGO.f alone (seen with the kit DRC on a
copy: one TGO.f error); at 0.19 um it is 0.86 um. The extra 0.025 um lies over a neighbour's own
ThickGateOx, which covers that neighbour's full row height, so the merged shape is the same. One and two
sites make every gap of one site or more; `hv_fill(sites)` takes any whole number from 1.

## CDL body ports

Every cell's CDL has two body ports after its pins (the fill cells too, connected to nothing inside): `VNW` (the NWell) and `VSUB` (the substrate
under the ring). A parent ties all VNW of one NWell to one net and all VSUB to one net. See
`signoff/lvs.py` for why (the kit deck names neither the substrate nor a merged NWell's tie devices
per cell).
