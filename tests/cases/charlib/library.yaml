# A cell list for the characterizer's tests (tests/test_06_views_liberty_charx.py): one buffer that is
# not a cell of the library, hv_tbuf_2, written by hand as an extracted netlist (tests/cases/charlib/make_case.py writes it)
# with its CDL and LEF beside it (hv_tbuf_2/). Two inverter stages, so an inner node; pins A and X;
# drive 2; function "A" (positive unate).
cells:
  hv_tbuf_2:
    kind: comb
    input: A
    output: X
    function: "A"
    drive: 2
