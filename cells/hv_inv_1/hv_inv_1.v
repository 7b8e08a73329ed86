// hv_inv_1: functional model; specify delays from the Liberty unleak_hv_tt_3p30v_25c
// (cells/hv_inv_1/hv_inv_1__tt_3p30v_25c.lib): cell_rise and cell_fall at input slew 0.5 ns, load 0.02 pF,
// rounded to 1 ps. Written by signoff.charlib.verilog; regenerate, do not edit.
`timescale 1ns/1ps
`celldefine
module hv_inv_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
  assign Y = ~A;
  specify
    (A => Y) = (0.234, 0.176);
  endspecify
endmodule
`endcelldefine
