// hv_clkbuf_8: functional model; specify delays from the Liberty unleak_hv_tt_3p30v_25c
// (cells/hv_clkbuf_8/hv_clkbuf_8__tt_3p30v_25c.lib): cell_rise and cell_fall at input slew 0.5 ns, load 0.02 pF,
// linear between the table loads 0.001 and 0.16 pF (drive-scaled),
// rounded to 1 ps. Written by signoff.charlib.verilog; regenerate, do not edit.
`timescale 1ns/1ps
`celldefine
module hv_clkbuf_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output X
);
  assign X = A;
  specify
    (A => X) = (0.296, 0.299);
  endspecify
endmodule
`endcelldefine
