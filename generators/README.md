# generators: the unleak 3.3 V row cells

`python -m generators.build --out DIR` writes `DIR/hv_inv_1.gds`, `DIR/hv_tap.gds`,
`DIR/hv_fill_1.gds`, `DIR/hv_fill_2.gds`, `DIR/unleak_hv.gds` (the four cells as top cells),
`DIR/arrays.gds` (top cells `row_tap_inv_tap`, `row_tap_fill_inv_tap` and `abut_array`), the parent
netlists `DIR/<array>.cdl`, and `DIR/geometry.yaml` (the numbers below, as the build used them).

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
