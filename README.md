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
`python -m signoff.charlib --all --update-cells` (ngspice, both corners, writing the per-cell files),
and the tests regenerate the Liberty and compare it with the committed files.

## The deck

`make setup` (run by both commands) installs the project into `.venv` (`pyproject.toml`), so the deck
is a command there, runnable from any folder:

```
.venv/bin/unleak --version
.venv/bin/unleak --gds LIB.gds --rules-only ring [--mode full|partial] [--cell C ...] [--out DIR]
klayout -b -r unleak/run_deck.py -rd gds=LIB.gds -rd rules_only=ring [-rd cell=C,C2] [-rd out=DIR]
```

With no `--cell` it judges every cell of the GDS whose tree holds Activ and lists the others as not
judged; it writes one `NAME.lyrdb` (a category per rule run, items per cell) and one
`NAME.summary.txt` (a line per rule and per cell, the values judged with, the layers the GDS lacks
and what each rule could not see without them). The rule file defaults to the project's
`config/unleak.yaml`; `--rules FILE` replaces it. The rules asked are `--rules-only`, else the rule
file's `run` key; every other rule is listed as `NOT ASKED` or `NOT BUILT`. Exit 0 only when every
rule asked ran and passed; 1 on violations; 2 on bad input or when a rule asked is not built (one
line); 3 when a rule could not judge. In this release only rule 1 (ring) is built, and the project's
rule file says `run: all`, so a run without `--rules-only ring` exits 2 naming rules 2 to 8 (see
UNMET.md). The rules, their values and cases: [docs/deck_rules.md](docs/deck_rules.md).

## Where things are

| folder | what |
|---|---|
| `template/` | the row template: one file of numbers (`template.yaml`) and its loader |
| `generators/` | gdsfactory cell functions (the project's own layout code), `python -m generators.build` |
| `cells/<cell>/` | each cell's CDL (a schematic written as text, not derived from the layout), Verilog model, LEF and per-corner Liberty |
| `unleak/` | the deck: rule file loader, one file per rule in `unleak/rules/`, report writers, CLI |
| `config/` | the deck's YAML rule file (`unleak.yaml`) and the library corners (`corners.yaml`) |
| `signoff/` | kit DRC and LVS gates, LEF writer, characterizer, extraction, re-simulation bench |
| `block/` | the OpenROAD block: netlist, scripts, constraints |
| `flow/` | `python -m flow.library`: the build of cells, views and deck runs into a run folder |
| `tests/` | tests numbered by level; `tests/cases/` own inputs, `tests/fixtures/` inputs from elsewhere, `tests/faults/` the damaged copies |

## Tools

Read off this machine's tools (`TOOL --version`): KLayout 0.30.8, ngspice 45, OpenROAD 26Q2,
OpenSTA 3.1.0, Yosys 0.69, Magic 8.3.629, Icarus Verilog 13.0; kit IHP SG13G2 0.3.0 in
`$PDK_ROOT/ihp-sg13g2`. Python 3.12 venv: gdsfactory 9.51.0, ihp-gdsfactory 2.0.1, klayout 0.30.12
(Python module), klayout-pex 0.6.12, pytest 9.2.0 (see `requirements.lock`). The characterizer is the
project's own on ngspice (the registry does not serve `lctime`).

## Results

Figures from one run of `bash .ci/run` on a clean clone of commit `0256cd8` with an empty `HOME`, on
8 cores (whole run 199 s, venv set-up included; pytest 864 passed in 138 s). They are read from that
run's `runs/ci/block_summary.txt`, `runs/ci/library_summary.txt`, `runs/ci/kit_xor.txt` and deck
summaries; the Liberty figures are the committed files, which that run regenerated and compared
within 1 % or 0.5 ps. The extraction and re-simulation rows were run by hand in the same clone after
it (`python -m signoff.extract`, then `python -m signoff.resim` at each corner).

| what | figure |
|---|---|
| cells | hv_inv_1, hv_tap, hv_fill_1, hv_fill_2: the kit DRC gate (`run_drc.py --no_density`, extra rules on, 0 errors required) passed in that run's tests, and the kit LVS gate for hv_inv_1 and hv_tap (the fill cells are LVS-checked in rows, see UNMET.md); deck rule ring PASS in modes full and partial. The kit LVS of a cell alone fails on the body ports VNW and VSUB (they have no layout pin: "Netlists don't match" with every device and net matched), so the gate runs it through a parent netlist that places the cell by position |
| block | 28 hv_inv_1, 12 hv_tap in 3 columns at 19.68 µm, 82 hv_fill_2, 8 hv_fill_1; 4 rows, die 49.920 × 45.360 µm; router violations 0 |
| block sign-off | merged GDS: kit DRC 862 rule categories, 0 errors; kit LVS (`run_lvs.py --run_mode=deep`) netlists match |
| block STA, typical (`mos_tt` 3.3 V 25 °C, nominal RC rules) | worst setup slack 14.170 ns, worst hold slack 9.952 ns, max slew slack 0.998 ns, max cap slack 0.247 pF |
| block STA, slow (`mos_ss` 3.0 V 125 °C, maximum RC rules) | worst setup slack 13.953 ns, worst hold slack 10.041 ns, max slew slack 0.998 ns, max cap slack 0.140 pF |
| hv_inv_1 Liberty | max_capacitance 0.2842 pF typical, 0.1793 pF slow; cell_leakage_power 1.638 pW typical, 118.9 pW slow |
| hv_inv_1 extraction gate (`python -m signoff.extract`, klayout-pex 2.5D, RC) | R and C on every signal net: A 7 R, 56 C; Y 19 R, 65 C (a netlist without them is refused by the gate and by the re-simulation) |
| hv_inv_1 re-simulation from the klayout-pex netlist (`python -m signoff.resim`) | cell_fall at slew 0.5 ns, load 0.05 pF: typical Liberty 0.3034 ns, re-simulated 0.3081 ns (+1.5 %, allowed 0.0152 ns); slow Liberty 0.4075 ns, re-simulated 0.4135 ns (+1.5 %, allowed 0.0204 ns) |
| no cell equal to a kit cell (`python -m signoff.kit_xor`, Activ, GatPoly and Metal1, R0/MX/MY/R180, every site offset in both halves of the row) | sg13g2_stdcell: 22 of 84 cells fit a project cell, 384 window comparisons, 0 equal; the other 62 are wider than every project cell. sg13g2_io: all 46 cells are larger than every project cell, so no window exists |
| deck on sg13g2_stdcell (ring, full mode, no `--cell`) | 84 of 84 cells judged (all hold Activ), 0 pass; 179 markers, every one "no closed p+ ring encloses it" with NWell in the same area: the kit's cells carry no p+ guard ring (0.9 s) |
| deck on sg13g2_io (ring, full mode, no `--cell`) | 45 of 46 cells judged (sg13g2_RCClampResistor holds no Activ), 13 pass, 32 fail; 374 markers: 228 n+ regions with no closed p+ ring around them, 146 with a ring tied to nets other than the rule file's ground net VSS (the pad cells name their grounds iovss, guard, anode); the top cell sg12g2_Gallery, which places the other cells, holds 162 of them (30.6 s) |
| bounds on external runs (`signoff/proc.py`) | ngspice: at most 10 × tstop/tmax + 1000 accepted timepoints per transient (`stop after`), itl1/itl2/itl4; OpenROAD: `droute_end_iter` 64, `global_route -congestion_iterations` 50; each of ngspice, klayout-pex, openroad, sta, run_drc.py and run_lvs.py under a hang guard (900 to 3600 s) that fails the gate with one line naming the tool (tests/test_04_hang_guards.py, a never-ending stub per tool) |

The Liberty of hv_inv_1 is characterised on the cell's CDL (the schematic netlist), not on the
extracted one; the re-simulation above is how far the extracted cell lies from it on the one arc the
unleak specification, section "Sign-off", asks for. The input capacitance was not measured on the
extracted netlist in this run.
