# unleak cell table

Written by `python -m signoff.cell_table --lib-dir runs/ci/lib --lef runs/ci/lef/unleak_hv.lef --out docs/cell_table.md`; regenerate, do not edit.

Figures at input transition 0.5 ns and output load 0.02 pF (the block's: block/constraints.yaml io.input_transition and io.output_load, the unleak specification, section "The block"), by bilinear interpolation of each cell's NLDM tables inside their index range. Area: the LEF SIZE. Input capacitance: the input pin's `capacitance`. Leakage: the cell's `leakage_power` states, their mean (every state equally likely) and the greatest; the files' `cell_leakage_power` is not used (the kit writes the mean of its states there, this library the greatest). Units converted from each file's `time_unit`, `capacitive_load_unit` and `leakage_power_unit`. "-": the cell's Liberty has no input pin, timing arc or leakage state (tap and fill cells).

| cell | corner | area (um^2) | input capacitance (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | leakage, mean of states (pW) | leakage, greatest state (pW) |
|---|---|---|---|---|---|---|---|---|---|
| `hv_inv_1` | tt_3p30v_25c | 18.14 | 7.63 | 234.4 | 176.3 | 190.5 | 183.2 | 1.016 | 1.638 |
| `hv_inv_1` | ss_3p00v_125c | 18.14 | 7.33 | 291.1 | 250.8 | 249.9 | 218.9 | 72.57 | 118.9 |
| `hv_buf_4` | tt_3p30v_25c | 47.17 | 7.72 | 273.6 | 325.9 | 66.3 | 63.9 | 5.062 | 6.942 |
| `hv_buf_4` | ss_3p00v_125c | 47.17 | 7.41 | 369.4 | 417.1 | 91.2 | 86.9 | 360.8 | 498.5 |
| `hv_clkbuf_8` | tt_3p30v_25c | 79.83 | 14.4 | 296.0 | 299.4 | 58.6 | 52.9 | 10.48 | 14.67 |
| `hv_clkbuf_8` | ss_3p00v_125c | 79.83 | 13.9 | 386.6 | 384.4 | 77.0 | 70.7 | 748.5 | 1054 |
| `hv_tap` | tt_3p30v_25c | 7.26 | - | - | - | - | - | - | - |
| `hv_tap` | ss_3p00v_125c | 7.26 | - | - | - | - | - | - | - |
| `hv_fill_1` | tt_3p30v_25c | 3.63 | - | - | - | - | - | - | - |
| `hv_fill_1` | ss_3p00v_125c | 3.63 | - | - | - | - | - | - | - |
| `hv_fill_2` | tt_3p30v_25c | 7.26 | - | - | - | - | - | - | - |
| `hv_fill_2` | ss_3p00v_125c | 7.26 | - | - | - | - | - | - | - |
| `sg13g2_inv_1` | kit typical, 1.2 V, 25 C | 5.44 | 2.87 | 226.4 | 218.3 | 185.1 | 162.2 | 63 | 82.47 |
| `sg13g2_buf_4` | kit typical, 1.2 V, 25 C | 14.52 | 3.7 | 239.6 | 200.9 | 57.8 | 50.2 | 337.4 | 382.8 |
| `sg13g2_buf_8` | kit typical, 1.2 V, 25 C | 23.59 | 8.57 | 189.5 | 195.5 | 44.6 | 43.7 | 692.7 | 789.9 |

Files read:

- `runs/ci/lib/unleak_hv_tt_3p30v_25c.lib` (this library; slews 20-80 % (slew_derate_from_library 1), delays at 50 %)
- `runs/ci/lib/unleak_hv_ss_3p00v_125c.lib` (this library; slews 20-80 % (slew_derate_from_library 1), delays at 50 %)
- `runs/ci/lef/unleak_hv.lef` (this library's LEF)
- `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` (the kit's sg13g2_stdcell: the typical file that the kit's LibreLane configuration lists; its nom_voltage 1.2 V and nom_temperature 25 C; units time_unit 1ns, capacitive_load_unit (1, pf), leakage_power_unit 1pW; slews 20-80 % (slew_derate_from_library 1), delays at 50 %)
- `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` (the kit's LEF)
