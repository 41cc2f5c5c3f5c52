// -----------------------------------------------------------------------------
//  loirx_rx.v    Receive channel core, ports for integration
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Analog core: ports only, simulated from its own netlist
(* blackbox *)
module loirx_rx (
    inout  wire vdd,
    inout  wire vddhv,
    inout  wire vss,
    inout  wire inner,
    inout  wire out,
    input  wire shunt_on,
    input  wire series_on,
    input  wire reset_on
);
endmodule
