// saruwb core black box, en as inout

`ifndef SARUWB_CORE_V
`define SARUWB_CORE_V

`timescale 1ns / 1ps
`default_nettype none

// Every pin but en and test is analog, so it is inout as on the kit's analog
// pads. The port order is that of the schematic's subcircuit.
(* blackbox *)
module saruwb_core (
    lg1, s1, d1, s2, cs1, g2, ld, rfout, test, atest, en
`ifdef USE_POWER_PINS
    , vdd, vss
`endif
);

    // coils
    inout lg1;
    inout s1;
    inout d1;
    inout s2;
    inout cs1;
    inout g2;
    inout ld;

    // RF output and production test
    inout rfout;
    input test;
    inout atest;

    // power-down
    inout en;

`ifdef USE_POWER_PINS
    inout vdd;
    inout vss;
`endif

endmodule

`default_nettype wire
`endif // SARUWB_CORE_V
