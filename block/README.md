# block: the routed block of the unleak library

The unleak specification, sections "The block" and "Sign-off": a small clock fan-out and slow-control
block, placed and routed by OpenROAD on the template's rows and tracks, whose merged GDS passes the
kit's DRC and LVS and whose routed netlist meets the block's constraints in OpenSTA at both corners.

    python -m block.run --run DIR [--gds F] [--lef F ...] [--liberty-dir D] [--cell-dir D]

Inputs (defaults, as `python -m flow.library` lays out DIR): `DIR/gds/unleak_hv.gds` (cell GDS),
`DIR/lef/unleak_hv.lef` (library LEF with the SITE), `DIR/lib/unleak_hv_<liberty_name>.lib` per corner of
`config/corners.yaml`, and the cells' CDL `cells/<cell>/<cell>.cdl`.

Writes `DIR/block/` and `DIR/block_summary.txt` (one line per step: verdict, seconds, figures; last line
`verdict: PASS|FAIL`). Exit status 0 only when every step passes. Inputs, place and route, and the merge
stop the run at the first failure; DRC, LVS and STA at each corner then all run, each with its verdict.
The run folder `DIR/block/` is emptied at the start of each run.

## Steps and files

| step | what runs | writes (under DIR/block) |
|---|---|---|
| inputs | files exist and are not empty; constraints load | `unleak_hv_site.lef` only when no LEF defines the site |
| netlist | `block/netlist.py` | `unleak_block.v` (structural, 28 x hv_inv_1), `unleak_block.sdc` |
| pnr | `block/pnr_place.tcl` in OpenROAD (placement and fill), `block/rows.py` (row coverage), `block/pnr_route.tcl` in OpenROAD | `pnr_config.tcl`, `placed.odb`, `placed_dump.txt`, `unleak_block.def`, `.odb`, `.routed.v`, `pnr_place.log`, `pnr.log`, `route_drc.rpt` |
| merge | `block/merge.py` (KLayout LEF/DEF reader, kit layer map, cell GDS) | `unleak_block.gds` |
| drc | `signoff.drc` (kit `run_drc.py --no_density`, extra rules on) | `drc/` |
| lvs | `block/lvs.py` schematic + `signoff.lvs` (kit `run_lvs.py --run_mode=deep`, strict top ports) | `unleak_block.lvs.cdl`, `lvs/` |
| sta_tt, sta_ss | `block/extract.tcl` (OpenRCX with the corner's kit rule file) + `block/sta.tcl` (OpenSTA) | `unleak_block.<corner>.spef`, `extract_<corner>.log`, `sta_<corner>.log`, `sta_<corner>_worst.txt` |

## Design choices

- **Netlist.** The row cells of this release are hv_inv_1, hv_tap and the fill cells hv_fill_1 and
  hv_fill_2; the netlist uses hv_inv_1 only (taps and fill are added at placement). `clk_in` fans out
  through a three-level inverter tree (1, 3, 9) to nine clock outputs; slow-control inputs pass through
  five inverter pairs, one chain of four and one single inverter. The fill cells take any free run of
  sites, so the inverter count is not tied to the row lengths (see row filling).
- **Constraints.** `block/constraints.yaml` holds every number of the specification's section "The
  block"; `block/constraints.py` writes the SDC from it. The block is combinational, so the clock is a
  virtual clock `clk` (40 MHz) and every input, `clk_in` included, is timed from it to every output.
  `set_cmd_units -time ns -capacitance pF` makes the SDC's numbers mean ns and pF whatever units the
  Liberty uses. The corner and RC-rule pairs are read from `config/corners.yaml`.
- **Floorplan.** Rows of the template site (`unleak_hv_site`, 0.48 x 7.56 um); row count from the cell
  width at 50 % of the row length between tap columns. Tracks from the template: Metal1 horizontal at the
  Metal1 pitch and offset, Metal2 vertical at the Metal2 pitch and offset (0.48 / 0.24, not the installed
  flow's `make_tracks.tcl`); Metal3..Metal5 at the kit tech LEF pitches on the same offsets.
- **Tap columns.** One hv_tap per row at `core_x + k * Template.tap_column_pitch(rules)` (19.68 um with the
  rule file's 10 um tap distance), k = 0..2, the last column flush with the core's right edge. Placed
  as fixed instances by the script (OpenROAD's `tapcell` makes a checkerboard, not columns).
- **Power.** pdngen: Metal1 followpins at the template rail width, and a VSS/VDD pair of Metal2 straps
  (kit `Mn_a` wide) over each tap column, on the first and last Metal2 track of the tap cell, with Via1
  at each rail crossing. The straps reach the die edge and carry the VDD/VSS pins.
- **Row filling.** A gap between two cells leaves NWell and ThickGateOx slots below the kit's NW.b and
  TGO.e spaces (seen with the kit DRC: gaps of 1, 2 and 3 sites fail, and offset gaps in neighbouring
  rows fail TGO.e corner to corner; `tests/test_04_drc.py` removes the fill cells from a row and sees
  TGO.e fail). After OpenROAD's global and detailed placement, `filler_placement` with the library's
  fill cells `hv_fill_2` and `hv_fill_1` (widest first, instance prefix `fill_`) covers every free site;
  one and two sites make every run of one site or more. `block/rows.py` then reads the placement dump
  and fails the pnr step when any site of any row is free or covered twice, or when a `fill_` instance
  is not a fill cell. Cells stay where detailed placement put them; no cell is moved for the filling,
  and hv_tap appears only in the tap columns. The pnr line of the block summary gives the instance
  count per cell.
- **Routing.** Signal routing on Metal2..Metal4, pins on Metal2 (vertical edges) and Metal3; detailed
  routing with a fixed seed and an iteration limit. The gate reads the last `Number of violations`
  (DRT-0199) line and `detailed_route_num_drvs`; they must agree and be 0, and the router's DRC report
  must exist and be empty. A missing line is a failure.
- **Merge.** The DEF is read by KLayout with the kit's layer map (pins on datatype 2, labels on 25), each
  LEF abstract replaced by the cell's GDS, the router's via cells flattened into the top. The step fails
  on a missing, empty or truncated DEF/LEF/GDS, a placed cell absent from the GDS, a count of instances
  that differs from the DEF, or a DEF pin without its label.
- **LVS schematic.** Written from the routed DEF: one X line per instance in the port order of the cell's
  `*.PININFO`, VDD/VSS from the special nets, `VNW_<k>` per pair of rows sharing a VDD rail (the template
  draws the NWell on the VDD side across the row edge), one `VSUB`. `signoff.lvs` compares it with the
  merged GDS flat at the block level (it renames the cells so that the deck flattens them), where the
  parallel ptap1/ntap1 devices combine. A fill instance gets an X line with its supplies and body nets
  (its CDL holds no device).
- **STA.** Each corner: OpenRCX with the kit's rule file (`nom` for tt, `max` for ss) writes the SPEF;
  OpenSTA reads the corner's Liberty, the routed netlist, the SDC and the SPEF. The gate fails on a
  missing report section, a negative worst setup or hold slack, a violated path, any max transition /
  max capacitance (Liberty) / max fanout violation, a limit that differs from the constraint file, a
  signal net without parasitics, an unconstrained endpoint other than VDD/VSS, or an STA warning.

## Tests

- `tests/test_08_block_constraints.py`: every number of the unleak specification, section "The block"
  (its text, read from the shared folder beside the repository) against `block/constraints.yaml`, the
  SDC and the RC pairs.
- `tests/test_08_block_gates.py`: each gate on small own cases (`tests/cases/block/`, or written in the
  test): router log, merge, LVS schematic (a fill instance as OpenROAD writes it, `+ SOURCE DIST`),
  STA report, row coverage (a fill left out, an overlap, a run past the row end, a tap named as fill,
  the dump reader), the fill cells OpenROAD is given, netlist.
- `tests/test_08_block_flow.py` (xdist group `block`): the run folder's results, and the deliberate
  faults of `tests/faults/block_*.py` on copies: a Metal2 bar one grid step inside the kit's Metal2
  space (DRC fails; at the rule it passes), two pin labels swapped (LVS fails), the output delay raised
  by the worst setup slack plus / minus 0.5 ps (STA fails / passes; at either corner alone, the other
  corner passing), a truncated DEF (merge fails). The worst setup and hold paths are recomputed from the
  corner's Liberty tables and the derates; the max capacitance limit STA judged is the corner's Liberty
  figure; the reported max fanout is the routed netlist's count. The rows: every site covered once
  (read from the DEF), hv_tap only in the tap columns, every other instance an inverter of the netlist
  or a fill cell.
