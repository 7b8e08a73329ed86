# unleak

unleak builds radiation-tolerance and pin-access QA decks for standard-cell libraries on the IHP SG13G2
open kit, and proves them on a small 3.3 V thick-oxide (`sg13_hv_nmos` / `sg13_hv_pmos`) cell library.
The decks are Python on `klayout.db` (also runnable with `klayout -b -r`); they read a GDS of cells, a
CDL per cell, the template's LEF and one YAML rule file, and write a KLayout report database
(`.lyrdb`), a text summary of checks run and not run, and LEF antenna areas from measured shapes.
The library (generated with gdsfactory on the project's own row template) is signed off with the
kit's DRC and LVS, simulated after extraction, characterised to Liberty at typical and slow
`cornerMOShv`, and placed and routed in an OpenROAD block. Every limit comes from the unleak
specification; kit rule values are read from the kit at run time. What is not built or not met yet
is listed in [UNMET.md](UNMET.md).

## The two commands

On a fresh machine of the project's kind (Debian 13 with the EDA tools and `$PDK_ROOT/ihp-sg13g2`),
from the repository root:

```
make library      # venv set-up, build the cells and LEF, assemble the committed Liberty, run the deck: into runs/main
make test         # venv set-up, the same build into runs/ci, then every test (pytest -n, one worker per core)
```

Both make the Python 3.12 venv `.venv` (with `uv` from PyPI, packages pinned in
`requirements.lock`, `ihp-gdsfactory==2.0.1` with `--no-deps`) and stop with one line naming a
missing tool or an unset `PDK_ROOT` or `PYTHON_EXE`. Python 3.12 is taken from `PATH`
(`python3.12`), the kit from `PDK_ROOT`, the kit scripts' Python from `PYTHON_EXE`; `JOBS` defaults
to the number of cores (`nproc`). `.ci/run` runs `make test` and prints UNMET.md at the end.

`make library` does not characterise: it assembles the library-wide Liberty files from the
committed per-cell files in `cells/<cell>/`. Characterisation is its own command,
`python -m signoff.charlib --all --update-cells`: it builds the cells from source
(`python -m generators.build`, or takes `--gds RUN/gds`), extracts each logic cell with klayout-pex
(2.5D, wire R and coupling C; the extraction gate must pass), and characterises every table, the pin
capacitances, leakage, internal power and max_capacitance on the extracted netlist at both corners
(the unleak specification, section "The library"), on as many jobs as cores, one single-threaded
ngspice each; the CDL is read for the ports only. It prints and writes (`charlib_times.txt`) the wall
time per extraction and per cell and corner. `python -m signoff.charlib.verilog --all --update-cells`
writes the Verilog specify delays from the Liberty. The tests regenerate the Liberty of every cell and
compare it with the committed files. `make bench-charlib` times the whole characterisation from a
fresh build (a benchmark, not a test).

## The deck

`make setup` (run by both commands) installs the project into `.venv` (`pyproject.toml`), so the deck
is a command there, runnable from any folder:

```
.venv/bin/unleak --version
.venv/bin/unleak --gds LIB.gds --rules-only ring,nwell_distance,narrow,tap_distance,thick_oxide [--mode full|partial] [--cell C ...] [--out DIR]
klayout -b -r unleak/run_deck.py -rd gds=LIB.gds -rd rules_only=ring,nwell_distance,narrow,tap_distance,thick_oxide [-rd cell=C,C2] [-rd out=DIR]
```

With no `--cell` it judges every cell of the GDS whose tree holds Activ and lists the others as not
judged; it writes one `NAME.lyrdb` (a category per rule run, items per cell) and one
`NAME.summary.txt` (a line per rule and per cell, the values judged with, the layers the GDS lacks
and what each rule could not see without them). The rule file defaults to the project's
`config/unleak.yaml`; `--rules FILE` replaces it. The rules asked are `--rules-only`, else the rule
file's `run` key; every other rule is listed as `NOT ASKED` or `NOT BUILT`. Exit 0 only when every
rule asked ran and passed; 1 on violations; 2 on bad input or when a rule asked is not built (one
line); 3 when a rule could not judge. In this release rules 1 to 5 are built (ring, nwell_distance,
narrow, tap_distance, thick_oxide), and the project's rule file says `run: all`, so a run that does
not name them with `--rules-only` exits 2 naming rules 6 to 8 (see UNMET.md). The rules, their values,
their cases and their agreement with the kit's `run_drc.py`: [docs/deck_rules.md](docs/deck_rules.md).

## Where things are

| folder | what |
|---|---|
| `template/` | the row template: one file of numbers (`template.yaml`) and its loader |
| `generators/` | gdsfactory cell functions (the project's own layout code), `python -m generators.build` |
| `cells/<cell>/` | each cell's CDL (a schematic written as text, not derived from the layout), Verilog model, LEF and per-corner Liberty |
| `unleak/` | the deck: rule file loader, one file per rule in `unleak/rules/`, report writers, CLI |
| `config/` | the deck's YAML rule file (`unleak.yaml`), the library's cell list (`library.yaml`: kind, pins, function, drive, clock) and the library corners (`corners.yaml`) |
| `signoff/` | kit DRC and LVS gates, LEF writer, characterizer, extraction, re-simulation bench, clock-buffer balance gate (`balance.py`), cell table (`cell_table.py`) |
| `scripts/` | tool check, characterisation benchmark (`bench_charlib.sh`), deck benchmark against the kit's DRC (`bench_deck.py`), the clock buffer's first-stage bench (`clock_vm_corners.py`) |
| `block/` | the OpenROAD block: netlist, scripts, constraints |
| `flow/` | `python -m flow.library`: the build of cells, views and deck runs into a run folder |
| `tests/` | tests numbered by level; `tests/cases/` own inputs, `tests/fixtures/` inputs from elsewhere, `tests/faults/` the damaged copies; a test that fails because a figure is not met is a listed miss (`tests/conftest.py` LISTED_MISSES, a strict expected failure naming its UNMET.md row) |

## Tools

Read off this machine's tools (`TOOL --version`): KLayout 0.30.8, ngspice 45, OpenROAD 26Q2,
OpenSTA 3.1.0, Yosys 0.69, Magic 8.3.629, Icarus Verilog 13.0; kit IHP SG13G2 0.3.0 in
`$PDK_ROOT/ihp-sg13g2`. Python 3.12 venv: gdsfactory 9.51.0, ihp-gdsfactory 2.0.1, klayout 0.30.12
(Python module), klayout-pex 0.6.12, pytest 9.2.0 (see `requirements.lock`). The characterizer is the
project's own on ngspice (the registry does not serve `lctime`).

## Results

Figures from one run of `bash .ci/run` on a clean clone of commit `f689f9e` with an empty `HOME`,
limited to 6 of the machine's 8 cores (`taskset -c 2-7`, so `nproc` gave 6) while a 2-core run of the
same commit used the other two: whole run 12 min 39 s (venv set-up included), pytest 1214 passed and
2 listed misses (the hv_clkbuf_8 balance rows of UNMET.md) in 680 s. The 2-core run of the same
commit (`taskset -c 0,1`, `nproc` 2): whole run 25 min 31 s, pytest the same 1214 passed and 2 listed
misses in 1431 s, within the 60 minutes of the unleak specification, section "Sign-off". Figures are read from that run's
`runs/ci/block_summary.txt`, `runs/ci/balance.txt`, `runs/ci/cell_table.md`, `runs/ci/kit_xor.txt`
and deck summaries; the Liberty figures are the committed files, which that run regenerated (on the
extracted netlists) and compared within 1 % or 0.5 ps. The re-simulation rows were run in the same
clone after it (`python -m signoff.extract`, then `python -m signoff.resim` at each corner).

### The cells

Every cell below passed in that run: the kit DRC gate (`run_drc.py --no_density`, extra rules on, 0
errors) alone, between two hv_tap and in the abutment array that holds every cell in every
orientation pairing; the kit LVS gate through a parent netlist that places the cell by position (the
cell's CDL is a schematic written as text); the deck's ring rule in modes full and partial;
extraction (klayout-pex 2.5D, R and C on every signal net) and ngspice against the Verilog model at
both corners, both output levels and both edges; the LEF check; the XOR against the kit's cells.

| cell | what | size (µm) |
|---|---|---|
| hv_inv_1 | inverter, N 1.0 / P 2.0 µm | 2.40 × 7.56 |
| hv_buf_4 | buffer X = A: stage 1 one finger N 1.0 / P 2.0 µm, stage 2 four fingers N 1.0 / P 2.0 µm | 6.24 × 7.56 |
| hv_clkbuf_8 | clock buffer X = A: stage 1 two fingers N 0.8 / P 2.16 µm, stage 2 eight fingers N 0.9 / P 2.16 µm | 10.56 × 7.56 |
| hv_tap | p+ substrate and n+ well ties (ptap1, ntap1) | 0.96 × 7.56 |
| hv_fill_1, hv_fill_2 | fill: no device, rails, wells and implants continued | 0.48, 0.96 × 7.56 |

All devices are `sg13_hv_nmos` at L 0.45 µm (kit Gat.a3) and `sg13_hv_pmos` at L 0.40 µm (kit
Gat.a4) under ThickGateOx, W per finger at or above the rule file's narrow floor 0.8 µm; a closed p+
guard ring on VSS encloses every NMOS of a cell. The buffers join each stage's gate fingers by a poly
bar on each side of the ring and the N and P gates in Metal1; hv_clkbuf_8 carries contacts with Metal1
islands on its ring's top segment (the kit's LU.d1). Its sizes were chosen by characterising nine
candidates on their extracted netlists and running the balance gate (`generators/hv_buf.py`).

### Liberty (characterised on the extracted netlists)

At the block's input transition 0.5 ns and output load 0.02 pF (the unleak specification, section "The
block"), by bilinear interpolation of the NLDM tables (`python -m signoff.cell_table`, the committed
copy is [docs/cell_table.md](docs/cell_table.md)). The kit's cells are read from
`sg13g2_stdcell_typ_1p20V_25C.lib` (its typical corner, 1.2 V, 25 °C) and LEF; all files measure
slews 20-80 % and delays at 50 %. Leakage: the greatest `leakage_power` state.

| cell | corner | area (µm²) | input C (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| hv_inv_1 | tt 3.3 V 25 °C | 18.14 | 7.63 | 234.4 | 176.3 | 190.5 | 183.2 | 1.638 |
| hv_inv_1 | ss 3.0 V 125 °C | 18.14 | 7.33 | 291.1 | 250.8 | 249.9 | 218.9 | 118.9 |
| hv_buf_4 | tt 3.3 V 25 °C | 47.17 | 7.72 | 273.6 | 325.9 | 66.3 | 63.9 | 6.942 |
| hv_buf_4 | ss 3.0 V 125 °C | 47.17 | 7.41 | 369.4 | 417.1 | 91.2 | 86.9 | 498.5 |
| hv_clkbuf_8 | tt 3.3 V 25 °C | 79.83 | 14.4 | 296.0 | 299.4 | 58.6 | 52.9 | 14.67 |
| hv_clkbuf_8 | ss 3.0 V 125 °C | 79.83 | 13.9 | 386.6 | 384.4 | 77.0 | 70.7 | 1054 |
| sg13g2_inv_1 (kit) | typical 1.2 V 25 °C | 5.44 | 2.87 | 226.4 | 218.3 | 185.1 | 162.2 | 82.47 |
| sg13g2_buf_4 (kit) | typical 1.2 V 25 °C | 14.52 | 3.70 | 239.6 | 200.9 | 57.8 | 50.2 | 382.8 |
| sg13g2_buf_8 (kit) | typical 1.2 V 25 °C | 23.59 | 8.57 | 189.5 | 195.5 | 44.6 | 43.7 | 789.9 |

| what | figure |
|---|---|
| extracted against schematic, hv_inv_1, typical | input capacitance 7.633 fF extracted, 6.540 fF from the CDL (+16.7 %); cell_rise / cell_fall at 0.05 ns, 0.001 pF 37.6 / 33.3 ps extracted, 32.3 / 28.3 ps from the CDL (characterizer at `e8dc042`, both runs) |
| re-simulated arc (`python -m signoff.resim`, cell_fall at the table's middle point, limit 5 % or 2 ps) | hv_inv_1 tt 0.308063 / 0.308072 ns, ss 0.413473 / 0.41348 ns; hv_buf_4 tt 0.502401 / 0.50239 ns, ss 0.672076 / 0.672069 ns; hv_clkbuf_8 tt 0.500258 / 0.500246 ns, ss 0.674317 / 0.67431 ns (Liberty / re-simulated) |
| extraction gate | R and C on every signal net: hv_inv_1 A 7 R 56 C, Y 19 R 65 C; hv_buf_4 A 7 R 67 C, X 38 R 205 C, inner node 35 R 267 C; hv_clkbuf_8 A 9 R 105 C, X 68 R 397 C, inner node 49 R 488 C |
| clock-buffer balance (`python -m signoff.balance`, the unleak specification, section "The library") | hv_clkbuf_8 **not met** (listed in UNMET.md): typical, 8 of 25 delay points and 4 of 25 transition points out; worst delay at slew 0.05 ns, load 0.001 pF, cell_rise 169.7 ps against cell_fall 155.8 ps (13.97 ps, allowed 8.14 ps); slow, 0 of 25 delay points and 4 of 25 transition points out (the near-empty 0.001 pF column), worst transition at slew 1 ns: 76.4 against 68.5 ps (7.87 ps, allowed 7.25 ps) |
| the first stage's switching threshold (`python scripts/clock_vm_corners.py --cell hv_clkbuf_8`, at `7f2145b`) | VM/VDD 0.4941 typical, 0.5075 slow: at 1.5 ns input slew the first stage alone makes cell_rise - cell_fall -29.5 ps typical and +37.3 ps slow, a 67 ps swing between the corners for one sizing |
| characterisation benchmark (`make bench-charlib`, 8 jobs, at `cb43204`, other work on the machine at load about 2) | 117.6 s for every cell at both corners from a fresh build, extraction included; the longest job hv_clkbuf_8 typical 89.8 s |

### The block

| what | figure |
|---|---|
| netlist | clk_in through one hv_clkbuf_8 to eight hv_clkbuf_8 leaves, one per clock output; slow-control inputs through pairs and a chain of hv_inv_1 and hv_buf_4: 22 cells (9 hv_clkbuf_8, 6 hv_buf_4, 7 hv_inv_1), 7 inputs, 14 outputs (8 clock), max fanout 8 |
| placed and routed (OpenROAD) | 8 rows, die 49.920 × 75.600 µm; 24 hv_tap in 3 columns at 19.68 µm, 150 hv_fill_2, 13 hv_fill_1; router violations 0 |
| merged GDS | kit DRC 862 rule categories, 0 errors; kit LVS (`run_lvs.py --run_mode=deep`, strict ports) netlists match |
| STA typical (`mos_tt`, nominal RC rules) | worst setup slack 14.135 ns, hold 9.952 ns, max slew slack 0.997 ns, max cap slack 0.252 pF |
| STA slow (`mos_ss`, maximum RC rules) | worst setup slack 13.909 ns, hold 10.035 ns, max slew slack 0.997 ns, max cap slack 0.146 pF |
| clock arrival per output (latest path, late derate; the summary lists all 8) | typical: rise 0.6067 to 0.6154 ns, fall 0.6016 to 0.6103 ns, rise - fall +0.0051 to +0.0052 ns; slow: rise 0.8309 to 0.8409 ns, fall 0.8260 to 0.8359 ns, rise - fall +0.0049 to +0.0050 ns |

### The deck

Rules 1 to 5 of the unleak specification, section "Rules of the deck", are built; each has its cases
in `tests/cases/<rule>/make_cases.py` (dimensions from the kit's values and grid, read at run time),
and the kit's `run_drc.py` (full run, `--no_density`) judges the same shapes once per rule, all cases
placed side by side (`tests/kit_agreement.py`). Figures from the clean-clone CI run of `5d58c8a`
(1499 passed, 2 listed misses, pytest 303 s on 8 cores) and its `runs/ci/deck/`. The same tests at
`ddf8379` (clean clone, empty `HOME`, `CI=true`), run side by side on separate cores: 6 cores
(`taskset -c 2-7`) whole run 7 min 42 s, pytest 1499 passed and 2 listed misses in 400 s; 2 cores
(`taskset -c 0,1`) whole run 19 min 36 s, the same counts in 1111 s.

| rule | cases | agreement with the kit on the same shapes | planted patch on a built cell |
|---|---|---|---|
| nwell_distance (multiple x NW.d1) | 23, at multiple 1 and 2; x, y and corner, each at the limit and one grid closer | NW.d1 at multiple 1: 22 of 23 agree; `partly_inside` (n+ across the NWell edge) fails the deck, not the kit's NW.d1 (flagged by its NW.e1 instead): a finding on the kit, UNMET.md | NWell moved to 2 x NW.d1 - grid on hv_buf_4, hv_inv_1, hv_clkbuf_8: fails at multiple 2, passes at 1; at 2 x NW.d1 passes; at NW.d1 - grid fails both |
| narrow (W floor 0.8 um) | 9: NMOS, PMOS, three fingers, at the floor and one grid below | no kit rule has this floor | none asked |
| tap_distance (10 um; 20 um for the kit comparison) | 26, at both values; both tie kinds, x, y and diagonal, farthest reach and one grid past, wrong kind, partly beyond | LU.a/LU.b at 20 um: 17 of 26 agree; 9 n+ cases fail the deck and pass the kit's LU.b, whose code flags only n+ not touching the grown ties while its text says "any portion": a finding on the kit, UNMET.md | n+ well tie removed from hv_buf_4: fails (a marker on each PMOS Activ) |
| thick_oxide (Gat.a3/Gat.a4, TGO.c/TGO.a) | 26: L at the minimum and one grid short, NMOS between Gat.a4 and Gat.a3, ThickGateOx at and one grid short of TGO.c/TGO.a, crossing a gate, absent | Gat.a3, Gat.a4, TGO.*: 22 of 26 agree; a gate with no ThickGateOx (a 1.2 V device to the kit) and three gates crossed by a ThickGateOx edge (no kit rule flags it) fail the deck only: UNMET.md | ThickGateOx removed from hv_inv_1: every gate fails |

Every cell of the library (`unleak_hv.gds`: hv_inv_1, hv_buf_4, hv_clkbuf_8, hv_tap; the fill cells
on their own GDS; the abutment arrays) passes all five rules in both ring modes; the flow asks for the
five by name. On the kit's libraries (findings reported, not required to be zero; per cell in
`runs/ci/deck/kit_findings.md`, written by `flow/kit_findings.py`):

| rule | sg13g2_stdcell (84 cells): markers / cells with markers | sg13g2_io (45 cells): markers / cells with markers |
|---|---|---|
| ring | 179 / 84 | 374 / 32 |
| nwell_distance | 179 / 84 | 228 / 19 |
| narrow | 711 / 79 | 84 / 14 |
| tap_distance | 0 / 0 | 10 / 4 |
| thick_oxide | 1199 / 79 (the GDS holds no ThickGateOx) | 242 / 19 (its 1.2 V gates) |

Speed (`make bench-deck`, a benchmark, not a test; at `5d58c8a` on 8 cores, machine otherwise idle):
the five rules on the 84 sg13g2_stdcell cells placed in one array took 1.87 s and 103.1 MiB peak,
the kit's `run_drc.py --no_density` on the same array 83.63 s and 412.3 MiB: wall-time ratio 0.022
(aim at most 0.25), memory ratio 0.250 (aim below 1). Peak memory is the largest single process of
each side's process tree (`getrusage` of the waited children).

### Checks around them

| what | figure |
|---|---|
| damaged copies (`tests/faults`, each finding its target in the cell's own shapes, labels and netlist) | on hv_inv_1, hv_buf_4 and hv_clkbuf_8 (and hv_tap where it applies), each caught with the tool's own category or LVS pair, each just-inside partner passing: Metal1 space one grid step below M1.b (DRC); the only Cont of a gate removed, all Cont of the ring or well tie (one left passes); one instance damaged in an abutted row; W or L grown by 1.1e-6 of itself (0.9e-6 passes); two ports swapped in the `.subckt` line; input and output labels swapped; a floating ring; a LEF pin moved off its shape; a Liberty delay halved (regeneration gate and simulation check); the inner node of hv_buf_4 and hv_clkbuf_8 cut in Metal1 or at its Cont (LVS); an inverter's model given to a buffer and a buffer's to the inverter (extraction against Verilog) |
| no cell equal to a kit cell (`python -m signoff.kit_xor`, Activ, GatPoly and Metal1, R0/MX/MY/R180, every site offset in both halves of the row) | sg13g2_stdcell: 73 of 84 cells fit a project cell, 12552 window comparisons, 0 equal; sg13g2_io: every cell is larger than every project cell |
| bounds on external runs (`signoff/proc.py`) | ngspice: at most 10 × tstop/tmax + 1000 accepted timepoints per transient, itl1/itl2/itl4, a transient ngspice gives up retried at most 3 times; OpenROAD: `droute_end_iter` 64, `global_route -congestion_iterations` 50; each of ngspice, klayout-pex, openroad, sta, run_drc.py and run_lvs.py under a hang guard that fails the gate with one line naming the tool |
