// hv_fill_2: no logic; supply pins only. Written by signoff.charlib.verilog; regenerate, do not edit.
`timescale 1ns/1ps
`celldefine
module hv_fill_2 (
    inout VDD,
    inout VSS
);
endmodule
`endcelldefine
