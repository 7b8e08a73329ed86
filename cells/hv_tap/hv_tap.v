// hv_tap: no logic; supply pins only. Written by signoff.charlib.verilog; regenerate, do not edit.
`timescale 1ns/1ps
`celldefine
module hv_tap (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
