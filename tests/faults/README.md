# Deliberate test bugs

Every file here is a DELIBERATE TEST BUG (its first line says so): a script that writes a damaged COPY
of a GDS, CDL, LEF, Liberty, SDC, DEF, Verilog model, extracted netlist or a gate's recorded summary for a test that must see a
gate fail (or, for the "just inside" variants, pass), and the helpers they share. None of them is used
by the product code. Each copy script takes an input path and writes a new output path; the GDS scripts (through `_gds.py`),
the ring scripts and the netlist insertions (through `_spice.py`) refuse to write over their input. One script changes behaviour instead of data:
`charlib_faster_edge.py` runs the characterizer (on the extracted netlist it is given) in its own process with the max_capacitance search's
choice of the slower output edge replaced by the faster one (a patch of the imported module in that
process; the code on disk is not changed) and prints the figure it finds, which the test writes into a
copy of the Liberty file.
The damaged copies of the unleak specification's section "Sign-off" find their target in the cell's own
shapes, labels and netlist, so that the same script damages every cell of the library: `drc_m1_space.py`
(a Metal1 tab between two polygons of different nets, nets by connectivity), `lvs_remove_contact.py`
(the Cont of a node: a gate poly, the guard ring, the well tie, a source/drain), `lvs_cut_inner_node.py`
(the CDL's inner net, found in the layout through a kit LVS run of the undamaged cell, cut in its Metal1
or at its Cont on the next stage's gate), `cdl_edit.py` (the first transistor's W or L, two named
ports), `lef_edit.py` (a RECT of a named pin of a named macro) and `liberty_halve_delay.py` (a named
cell). The connectivity they share is `_nets.py`; the tests read the kit LVS's own verdict on each
(its cross-reference: device, net and pin pairs) through `tests/lvs_support.py`.
`kit_xor_plant.py` reads a kit standard cell from the kit's GDS at test time and places its Activ,
GatPoly and Metal1 shapes into a copy of the built library (nothing of the kit is committed).
The planted patches of the unleak specification, section "Proof", for deck rules 2 to 5 work on a copy
of a built cell: `nwell_moved.py` (the NWell's lower edge moved to a chosen distance from the nearest
n+ Activ, e.g. one kit grid inside twice NW.d1), `well_tie_removed.py` (the n+ well tie and its Cont
removed), and `deck_remove_layer.py` (every shape of one named kit layer removed: NWell, Activ or
ThickGateOx, for the rules' "layer missing" cases).
