"""Independent re-simulation bench of the unleak library.

It shares no code with the characterizer (signoff/charlib): its own netlist reader, its own Liberty
reader, its own ngspice decks (PWL input, waveforms written with `wrdata`) and its own waveform
arithmetic (threshold crossings and charge/energy integrals computed here, not by `.meas`). Pin roles,
thresholds and table indices are read from the Liberty under test.

    python -m signoff.resim --netlist NET --cell hv_inv_1 --corner tt --liberty LIB --out DIR
"""
