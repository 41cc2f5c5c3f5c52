// -----------------------------------------------------------------------------
//  loirx_col.v    Column of eight pixels, ports for integration
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Analog column: ports only, simulated from its own netlist
(* blackbox *)
module loirx_col (
    inout  wire vdd,
    inout  wire vddhv,
    inout  wire vss,
    inout  wire pcom,
    inout  wire inner0,
    inout  wire inner1,
    inout  wire inner2,
    inout  wire inner3,
    inout  wire inner4,
    inout  wire inner5,
    inout  wire inner6,
    inout  wire inner7,
    inout  wire out,
    input  wire row_sel0,
    input  wire row_sel1,
    input  wire row_sel2,
    input  wire row_sel3,
    input  wire row_sel4,
    input  wire row_sel5,
    input  wire row_sel6,
    input  wire row_sel7,
    input  wire shunt_on,
    input  wire series_on,
    input  wire reset_on
);
endmodule
