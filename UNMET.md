# Unmet

Every cell, rule, view, corner, proof item, fault and figure of the unleak specification that is not
built or not met in this tree, each with its reason. `.ci/run` prints this file last. No release is
cut while it holds a row.

## Cells (the unleak specification, section "The library")
| item | reason |
|---|---|
| hv_tiehi (central) | not built yet: the tie cells are the next issue (a transistor drives the output; the DC test of the unleak specification, section "The library") |
| hv_tielo (central) | not built yet: same reason |
| hv_inv_2 | not built yet: hv_inv draws drive 1 only; the buffers' finger plan (generators/hv_buf.py) is the base for the larger drives |
| hv_inv_4 | not built yet: hv_inv draws drive 1 only; the buffers' finger plan (generators/hv_buf.py) is the base for the larger drives |
| hv_inv_8 | not built yet: hv_inv draws drive 1 only; the buffers' finger plan (generators/hv_buf.py) is the base for the larger drives |
| hv_inv_16 | not built yet: hv_inv draws drive 1 only; the buffers' finger plan (generators/hv_buf.py) is the base for the larger drives |
| hv_buf_1 | not built yet: generators/hv_buf.py draws hv_buf_4 only among the buffers |
| hv_buf_2 | not built yet: generators/hv_buf.py draws hv_buf_4 only among the buffers |
| hv_buf_8 | not built yet: generators/hv_buf.py draws hv_buf_4 only among the buffers |
| hv_buf_16 | not built yet: generators/hv_buf.py draws hv_buf_4 only among the buffers |
| hv_clkbuf_2 | not built yet: hv_clkbuf_8 is the only clock buffer; its balance is not met (see Figures not met), so no further drive was sized on the same plan |
| hv_clkbuf_4 | not built yet: hv_clkbuf_8 is the only clock buffer; its balance is not met (see Figures not met), so no further drive was sized on the same plan |
| hv_clkbuf_16 | not built yet: hv_clkbuf_8 is the only clock buffer; its balance is not met (see Figures not met), so no further drive was sized on the same plan |
| hv_decap | not built yet: decap, with its DC test (leakage at both corners, capacitance between the rails from an AC simulation of the extracted netlist) |
| LVS of a fill cell alone (hv_fill_1, hv_fill_2) | the kit LVS deck cannot judge a cell without devices: after its netlist simplification neither the extracted netlist nor the schematic holds a circuit, and it reports "Netlists don't match" (seen on hv_fill_1 and hv_fill_2 alone). The fill cells are LVS-checked in rows instead: row_tap_fill_inv_tap, abut_array and the routed block match their parent netlists, and a fill with its rails joined fails the row |

## Figures not met
| item | reason |
|---|---|
| hv_clkbuf_8 balance at tt_3p30v_25c | the unleak specification, section "The library": cell_rise and cell_fall within 5 % of their mean or 5 ps, transitions within 10 % or 5 ps, at every table point. Clean-clone CI at f689f9e (`runs/ci/balance.txt`): 8 of 25 delay points and 4 of 25 transition points out; worst delay at slew 0.05 ns, load 0.001 pF (rise 169.7 ps, fall 155.8 ps, allowed 8.1 ps), the slew-1.5 ns row next (fall slower). The first stage's switching threshold lies at 0.4941 of the supply at this corner and 0.5075 at the slow one (`scripts/clock_vm_corners.py`): at 1.5 ns input slew that alone swings cell_rise - cell_fall by 67 ps between the corners, more than the two 5 % bands hold together; and at the near-empty 0.001 pF load the output rises slower than it falls. Nine sizings were characterised on their extracted netlists (generators/hv_buf.py); the one drawn has the smallest worst point. A first stage whose threshold does not move with the corner has not been found |
| hv_clkbuf_8 balance at ss_3p00v_125c | same run: all 25 delay points within the limit; 4 of 25 transition points out, all at the 0.001 pF load (worst at slew 1 ns: rise 76.4 ps, fall 68.5 ps, allowed 7.25 ps): same cause as the typical row |
| a measured characterisation time of the whole first-release library (aim: under 5 minutes on 8 cores) | measured only on the cells that exist: `make bench-charlib` at cb43204, 8 jobs, 117.6 s for every cell at both corners (README, Results); to be measured again when the other cells are drawn |

## Rules of the deck (the unleak specification, section "Rules of the deck")
| rule | reason |
|---|---|
| 6 lvs_taps | not built as a deck rule: the kit LVS gate matches ptap1/ntap1 devices against the CDL, the deck does not judge them |
| 7 pin_access | not built yet: the summary lists it as NOT BUILT |
| 8 antenna (deck rule) | not built as a deck rule |
| a deck run with the project's rule file as it stands (`run: all`) | exits 2 with one line naming rules 6 to 8 as asked but not built: a run that did not run a rule asked is never a pass. Only a run that asks for the built rules (`--rules-only ring,nwell_distance,narrow,tap_distance,thick_oxide`, as the flow does) gives a verdict |
| ring: a short between ground and a signal named by two different placements | the ring rule compares the labels that one placement (the judged cell itself, or one placed instance) puts on the ring's net; a parent that labels a placed cell's ground net with a signal name is not compared with the cell's own VSS label, because the abutment arrays name their rows VSS0/VSS1 above cells labelled VSS. Such a short is left to the kit LVS of the parent |
| tap_distance at the kit's value: the kit's LU.b on n+ Activ partly beyond 20 um (a finding on the kit) | cases n_x_past, n_y_past, n_diag_past, n_x_clear_at, n_y_clear_at, n_diag_clear_at, n_partly_beyond, n_two_fail_left, n_two_fail_right of tests/cases/tap_distance/make_cases.py, drawn for the kit's LU_b (20 um): deck FAIL, kit LU.b PASS. The kit's LU.b text (its rule_decks/feol/7_2_latchup.drc: "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie") asks any portion; its code flags `nact_fet.not_interacting(lu_b_ptap_sized)`, only an n+ region that does not touch the grown ties at all. The deck follows the text; tests/test_03_deck_tap_distance.py::test_kit_agreement asserts both verdicts as they are. The other 17 cases agree (LU.a on every p+ case, LU.b on n_*_in, n_*_clear_past and n_wrong_tie) |
| nwell_distance case partly_inside: n+ Activ partly inside NWell (finding on the kit) | deck: fail at multiple 1 and 2 (distance 0, marker "lies partly inside NWell"); kit NW.d1: not flagged. The kit's NW.d1 (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc`, `NWell.ext_separation(NActHV_ana, 0.62.um)`) runs without `consider_overlaps_as_errors`, which its NW.d for thin oxide sets, so an n+ region across the NWell edge gives it no edge pair, though its rule text asks a space to external N+Activ. The deck follows the rule text (the unleak specification, rule 2). The kit's full run flags the same case under NW.e1 (the part inside the NWell taken as a well tie). tests/test_03_deck_nwell_distance.py asserts both verdicts |
| thick_oxide case no_tgo | deck thick_oxide: FAIL (NMOS at L = Gat_a3 not covered by ThickGateOx); kit run_drc.py: clean (no Gat.a3, Gat.a4 or TGO.* marker). A disagreement by definition: the kit's TGO rules and Gat.a3/Gat.a4 judge only gates that ThickGateOx touches (sg13g2_maximal.drc: nmosHV/pmosHV are gates not outside ThickGateOx), so a gate without it is a legal 1.2 V device to the kit; in a thick-oxide row the unleak rule fails it (tests/test_03_deck_thick_oxide.py, test_cases_agree_with_the_kit) |
| thick_oxide case tgo_crosses_gate | deck thick_oxide: FAIL (ThickGateOx edge across the gate at half its width: only partly covered); kit run_drc.py: clean (no marker of any category). A finding on the kit: no kit rule flags a ThickGateOx edge crossing a gate and its Activ: TGO.a and TGO.c use ext_enclosed with an angle limit of 90 degrees, which does not report edges that cross at right angles, TGO.d judges only gates wholly outside ThickGateOx, and Gat.a3/Gat.a4 take any gate ThickGateOx touches as 3.3 V. The unleak rule fails a gate partly covered |
| thick_oxide case two_nmos_partly_left | deck thick_oxide: FAIL, 1 marker on the left gate (partly covered; the right gate covered); kit run_drc.py: clean. Same reason as tgo_crosses_gate |
| thick_oxide case two_nmos_partly_right | deck thick_oxide: FAIL, 1 marker on the right gate (partly covered; the left gate covered); kit run_drc.py: clean. Same reason as tgo_crosses_gate |

## Views and corners
| item | reason |
|---|---|
| views of every cell not built above | not built with their cells |
| slow-corner delays in the Verilog model | the specify block holds the typical-corner delays only; the slow corner is judged in Liberty and STA |

## The block (the unleak specification, section "The block")
| item | reason |
|---|---|
| tie cells driving constant outputs, and decap in the rows | the library has no tie cell and no decap yet (see Cells); the block uses every row cell that exists: hv_clkbuf_8, hv_buf_4, hv_inv_1, hv_tap, hv_fill_1, hv_fill_2 |
| inverters and buffers of every drive | the block takes its comb cells from config/library.yaml; only hv_inv_1, hv_buf_4 and hv_clkbuf_8 are drawn (see Cells) |

## Proof (the unleak specification, section "Proof")
| item | reason |
|---|---|
| pin-access counts compared with OpenROAD's detailed-router pin access | pin_access rule not built |
| planted patch: a pin moved off track | pin_access not built |

## Damaged copies (the unleak specification, section "Sign-off")
| item | reason |
|---|---|
| two inputs of an asymmetric cell swapped | no cell with two inputs is built (the first release's cells are one-input); the input and output labels of each logic cell swapped stands in, and LVS catches it |

## Bounds on external runs (by count where the tool allows it, else a hang guard)
| item | reason |
|---|---|
| global placement by count | OpenROAD's `global_placement` in this build has no option that caps its Nesterov iterations (only `-initial_place_max_iter`, for the initial placement); placement is bounded by its own internal limit and the openroad hang guard alone. Routing is bounded by count (`droute_end_iter`, `global_route -congestion_iterations`) |
| klayout-pex, OpenSTA, the kit's run_drc.py and run_lvs.py by count | none of them offers an iteration or step count; each runs under its hang guard (`signoff/proc.py` HANG_GUARD_S), which fails the gate with one line naming the tool |

## Next release (the unleak specification, section "Next release")
| item | reason |
|---|---|
| the decks on a 1.2 V row that abuts sg13g2_stdcell | next release |
| antenna tie-down diode insertion checked by the antenna rule | next release |
