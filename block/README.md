# block: the routed block of the unleak library

The unleak specification, sections "The block" and "Sign-off": a small clock fan-out and slow-control
block, placed and routed by OpenROAD on the template's rows and tracks, whose merged GDS passes the
kit's DRC and LVS and whose routed netlist meets the block's constraints in OpenSTA at both corners.

    python -m block.run --run DIR [--gds F] [--lef F ...] [--liberty-dir D] [--cell-dir D]

Inputs (defaults, as `python -m flow.library` lays out DIR): `DIR/gds/unleak_hv.gds` (cell GDS),
`DIR/lef/unleak_hv.lef` (library LEF with the SITE), `DIR/lib/unleak_hv_<liberty_name>.lib` per corner of
`config/corners.yaml`, and the cells' CDL `cells/<cell>/<cell>.cdl` of every cell of the block. The cells are those of
`config/library.yaml` (read through `unleak.library`): its comb cells in the netlist, its tap cell in the
tap columns, its fill cells in the free sites.

Writes `DIR/block/` and `DIR/block_summary.txt` (one line per step: verdict, seconds, figures; after each
STA step one line per clock output, e.g. `clock clk_out0 tt: rise 0.5012 ns, fall 0.5461 ns, difference
-0.0449 ns (rise - fall; output edges rise / fall)`; last line `verdict: PASS|FAIL`). Exit status 0 only when every step passes. Inputs, place and route, and the merge
stop the run at the first failure; DRC, LVS and STA at each corner then all run, each with its verdict.
The run folder `DIR/block/` is emptied at the start of each run.

## Steps and files

| step | what runs | writes (under DIR/block) |
|---|---|---|
| inputs | files exist and are not empty; constraints load | `unleak_hv_site.lef` only when no LEF defines the site |
| netlist | `block/netlist.py` | `unleak_block.v` (structural: 9 hv_clkbuf_8, 6 hv_buf_4, 7 hv_inv_1), `unleak_block.sdc` |
| pnr | `block/pnr_place.tcl` in OpenROAD (placement and fill), `block/rows.py` (row coverage), `block/pnr_route.tcl` in OpenROAD | `pnr_config.tcl`, `placed.odb`, `placed_dump.txt`, `unleak_block.def`, `.odb`, `.routed.v`, `pnr_place.log`, `pnr.log`, `route_drc.rpt` |
| merge | `block/merge.py` (KLayout LEF/DEF reader, kit layer map, cell GDS) | `unleak_block.gds` |
| drc | `signoff.drc` (kit `run_drc.py --no_density`, extra rules on) | `drc/` |
| lvs | `block/lvs.py` schematic + `signoff.lvs` (kit `run_lvs.py --run_mode=deep`, strict top ports) | `unleak_block.lvs.cdl`, `lvs/` |
| sta_tt, sta_ss | `block/extract.tcl` (OpenRCX with the corner's kit rule file) + `block/sta.tcl` (OpenSTA), clock arrival per clock output | `unleak_block.<corner>.spef`, `extract_<corner>.log`, `sta_<corner>.log`, `sta_<corner>_worst.txt` |

## Figures of this release

From `python -m flow.library --run runs/ci --jobs 2` on the commit that switched the block to the
buffers: 22 netlist instances (9 hv_clkbuf_8, 6 hv_buf_4, 7 hv_inv_1) and 24 hv_tap, 159 hv_fill_2,
4 hv_fill_1 (209 instances in the merged GDS, 23 pins); 8 rows, die 49.920 x 75.600 um; router
violations 0; kit DRC 0 errors in 862 rule categories; kit LVS netlists match; STA worst setup /
hold slack 14.2039 / 9.9594 ns at tt and 14.0144 / 10.0659 ns at ss, max slew slack 0.997 ns, max
capacitance slack 0.250 pF (tt) and 0.143 pF (ss), max fanout 8 of 16. The block step took about 30 s.

## Design choices

- **Netlist.** Written by `block/netlist.py` from the comb cells of `config/library.yaml`; the shape is
  fixed by the module's constants and code (nothing is read from a file or drawn at random), the cells
  and their pin names (input `A`, output `Y` for hv_inv_1 and `X` for the buffers) come from the
  library. This release's row cells are hv_inv_1, hv_buf_4, hv_clkbuf_8 (`clock: true`), hv_tap and
  the fill cells hv_fill_1 and hv_fill_2.
  - Clock fan-out: `clk_in` drives one root cell `u_clk0`, which drives 8 leaf cells `u_clk1_<k>`, each
    driving one clock output `clk_out<k>` (fanout 8 on the root's net). The tree cells are the
    library's clock buffers: the root the one of the highest drive, the leaves the clock buffers in
    drive order, round by round (this release: 9 x hv_clkbuf_8). A library without a clock buffer
    builds the same tree of its inverters and buffers.
  - Slow control: every other comb cell (inverters `!A` and buffers `A`, every drive) carries two
    control channels `ctrl_in<c> -> ctrl_out<c>` through a pair of that cell; one channel runs through
    all of them in drive order, twice round (hv_inv_1, hv_buf_4, hv_inv_1, hv_buf_4); one channel is a
    single hv_inv_1 (an inverted control output).
  - A comb cell of another function, a library with no inverter or buffer, not exactly one tap cell, or
    no fill cell of one site stops the run at the inputs step (NetlistError): no library cell is left
    out of the block unseen. The tap columns and fill cells are added at placement; the fill cells take
    any free run of sites, so the instance count is not tied to the row lengths (see row filling).
  - This release: 22 instances (9 hv_clkbuf_8, 6 hv_buf_4, 7 hv_inv_1), 7 inputs, 14 outputs (8 clock
    outputs), max fanout 8. The tie and decap cells of the unleak specification, section "The block",
    are not in the library yet, so the block has no constant outputs and no decap.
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
- **Clock arrival** (the unleak specification, section "The block": the rising and falling arrival
  times of each clock output at both corners and their difference). `block/sta.tcl` section
  `clock_arrival`: for each clock output of the netlist (passed as `UNLEAK_CLOCK_OUTPUTS`) and each
  edge of the clock input, OpenSTA's `find_timing_paths -rise_from|-fall_from clk_in -to <output>
  -path_delay max` on the routed netlist with the corner's SPEF, one line
  `clock_arrival <out> from rise|fall start clk_in <t0> end <out> ^|v <t1>` (ns, 4 digits). `rise` is
  t1 - t0 for the clock input's rising edge, `fall` for its falling edge: the latest path, with the
  specification's late cell derate 1.05; the input external delay (t0) is taken off, the clock input's
  net and the output's net are in. `difference` is rise - fall, signed (negative: the falling edge
  takes longer). `block/sta.py` reads the section strictly: a missing output or edge, a line it
  cannot parse, a port that is not a clock output, a path that does not start at `clk_in`, the same
  output edge for both input edges, or a delay not above zero makes the STA step fail (StaError). The
  difference is stated, not judged against a limit (the specification gives none for the block; the
  clock buffers' own balance is a cell rule).
  This release (run folder of the commit that added this section): rise 0.489..0.501 ns, fall
  0.534..0.546 ns, difference -0.045 ns at tt; rise 0.672..0.686 ns, fall 0.722..0.736 ns, difference
  -0.050 ns at ss, on every one of the 8 clock outputs.

## Tests

- `tests/test_08_block_constraints.py`: every number of the unleak specification, section "The block"
  (its text, read from the shared folder beside the repository) against `block/constraints.yaml`, the
  SDC and the RC pairs.
- `tests/test_08_block_gates.py`: each gate on small own cases (`tests/cases/block/`, or written in the
  test): router log, merge, LVS schematic (a fill instance as OpenROAD writes it, `+ SOURCE DIST`),
  STA report, row coverage (a fill left out, an overlap, a run past the row end, a tap named as fill,
  the dump reader), the fill cells OpenROAD is given, the netlist (every comb cell of the library used,
  pins per cell, a made-up cell list with clock buffers of other pin names, a library without clock
  buffer, cell lists it refuses), a buffer with output X in the LVS schematic, and the clock arrival
  reader on a made-up section (a line missing, a garbled number, one output missing, a wrong start or
  end, each refused) and the difference as rise minus fall with its sign (unequal rise and fall in
  both orders).
- `tests/test_08_block_flow.py` (xdist group `block`): the run folder's results, and the deliberate
  faults of `tests/faults/block_*.py` on copies: a Metal2 bar one grid step inside the kit's Metal2
  space (DRC fails; at the rule it passes), two pin labels swapped (LVS fails), the output delay raised
  by the worst setup slack plus / minus 0.5 ps (STA fails / passes; at either corner alone, the other
  corner passing), a truncated DEF (merge fails). The worst setup and hold paths are recomputed from the
  corner's Liberty tables of each stage's cell and the derates; the max capacitance limit STA judged is
  the corner's Liberty figure of the reported pin's cell; the reported max fanout is the routed
  netlist's count. The rows: every site covered once (read from the DEF), hv_tap only in the tap
  columns, every other instance an instance of the netlist (same name and cell) or a fill cell. The
  clock arrival: the summary has one line per clock output of the netlist and corner with the STA
  report's figures and difference = rise - fall; the figures agree within 0.1 ps with OpenSTA's
  `report_checks -rise_from|-fall_from` (data arrival minus input external delay) on the same inputs;
  a port that the clock does not reach, or that does not exist, asked for as a clock output makes the
  STA step undecided.
