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
`kit_xor_plant.py` reads a kit standard cell from the kit's GDS at test time and places its Activ,
GatPoly and Metal1 shapes into a copy of the built library (nothing of the kit is committed).
