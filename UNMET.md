# Unmet

Every cell, rule, view, corner, proof item, fault and figure of the unleak specification that is not
built or not met in this tree, each with its reason. `.ci/run` prints this file last. No release is
cut while it holds a row.

## Cells (the unleak specification, section "The library")
| item | reason |
|---|---|
| hv_buf_4 (central) | not built yet: this release carries the spine (hv_inv_1, hv_tap) through every sign-off step first |
| hv_clkbuf_8 (central) | not built yet: same reason |
| hv_tiehi, hv_tielo (central) | not built yet: same reason |
| inverters 2, 4, 8, 16 | not built yet: the generator takes drive as a parameter; only drive 1 is drawn, checked and characterised |
| buffers 1, 2, 4, 8, 16 | not built yet |
| clock buffers 2, 4, 8, 16 with balanced rise and fall | not built yet |
| decap | not built yet |
| LVS of a fill cell alone (hv_fill_1, hv_fill_2) | the kit LVS deck cannot judge a cell without devices: after its netlist simplification neither the extracted netlist nor the schematic holds a circuit, and it reports "Netlists don't match" (seen on hv_fill_1 and hv_fill_2 alone). The fill cells are LVS-checked in rows instead: row_tap_fill_inv_tap, abut_array and the routed block match their parent netlists, and a fill with its rails joined fails the row |

## Figures not met
| item | reason |
|---|---|
| hv_clkbuf_8 balance at tt_3p30v_25c | figures to be filled from the run |
| hv_clkbuf_8 balance at ss_3p00v_125c | figures to be filled from the run |

## Rules of the deck (the unleak specification, section "Rules of the deck")
| rule | reason |
|---|---|
| 2 nwell_distance | not built yet: the summary lists it as NOT BUILT |
| 3 narrow | not built yet: the summary lists it as NOT BUILT (the generators keep W at or above the YAML floor, but no deck rule judges it) |
| 4 tap_distance | not built yet: the summary lists it as NOT BUILT |
| 5 thick_oxide | not built yet: the summary lists it as NOT BUILT (the kit's extra DRC deck checks Gat.a3/Gat.a4/TGO on the cells) |
| 6 lvs_taps | not built as a deck rule: the kit LVS gate matches ptap1/ntap1 devices against the CDL, the deck does not judge them |
| 7 pin_access | not built yet: the summary lists it as NOT BUILT |
| 8 antenna (deck rule) | not built as a deck rule |
| a deck run with the project's rule file as it stands (`run: all`) | exits 2 with one line naming rules 2 to 8 as asked but not built: a run that did not run a rule asked is never a pass. Only a run that asks for the built rule (`--rules-only ring`, as the flow does) gives a verdict |
| ring: a short between ground and a signal named by two different placements | the ring rule compares the labels that one placement (the judged cell itself, or one placed instance) puts on the ring's net; a parent that labels a placed cell's ground net with a signal name is not compared with the cell's own VSS label, because the abutment arrays name their rows VSS0/VSS1 above cells labelled VSS. Such a short is left to the kit LVS of the parent |

## Views and corners
| item | reason |
|---|---|
| views of every cell not built above | not built with their cells |
| slow-corner delays in the Verilog model | the specify block holds the typical-corner delays only; the slow corner is judged in Liberty and STA |

## The block (the unleak specification, section "The block")
| item | reason |
|---|---|
| a block that uses every row cell (clock buffers, buffers of every drive, tie cells, decap) | only hv_inv_1, hv_tap and the fill cells exist: the block is inverter chains with hv_tap columns, its rows filled with hv_fill_1 and hv_fill_2 |

## Proof (the unleak specification, section "Proof")
| item | reason |
|---|---|
| pin-access counts compared with OpenROAD's detailed-router pin access | pin_access rule not built |
| deck verdicts agree with run_drc.py where a deck spacing equals a kit rule | no deck spacing rule built yet (nwell_distance) |
| planted patch: an NWell moved just inside twice the minimum | nwell_distance not built |
| planted patch: a pin moved off track | pin_access not built |
| planted patch: a tap removed from one buffer | tap_distance and buffers not built |

## Damaged copies (the unleak specification, section "Sign-off")
| item | reason |
|---|---|
| two inputs of an asymmetric cell swapped | no asymmetric cell built; hv_inv_1's input and output labels swapped stands in (LVS catches it) |
| an inner node cut | no cell with an inner node built |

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
