// -----------------------------------------------------------------------------
//  loirx_seq.sv    Transmit and receive sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loirx_seq #(
    parameter int BURST_PERIODS = 4,
    parameter int HALF_PERIOD   = 4,
    parameter int SHUNT_CYCLES  = 6,
    parameter int SERIES_CYCLES = 8,
    parameter int SETTLE_CYCLES = 38,
    parameter int RX_CYCLES     = 192
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic tx,
    output logic shunt_on,
    output logic series_on,
    output logic reset_on
);

    // Frame events, in cycles from the first burst edge
    // The shunt holds the inner electrode until the PMUT's ring has decayed
    // below about 0.45 V, and the series switch closes 2 us ahead of the
    // recovery check so that its own step ring dies out. SW2 opens last.
    localparam int BurstEnd  = 2 * HALF_PERIOD * BURST_PERIODS;
    localparam int ShuntOff  = BurstEnd + SHUNT_CYCLES;
    localparam int SeriesOn  = BurstEnd + SERIES_CYCLES;
    localparam int ResetOff  = BurstEnd + SETTLE_CYCLES;
    localparam int ResetOn   = ResetOff + RX_CYCLES;
    localparam int SeriesOff = ResetOn + 2;
    localparam int FrameEnd  = ResetOn + 4;
    localparam int Width     = $clog2(FrameEnd + 1);

    logic             busy, busy_next;
    logic [Width-1:0] count, count_next;

    // Frame counter
    // A start while busy is ignored, and a start on the last cycle waits for
    // the next idle cycle, so frames never overlap.
    always_comb begin
        busy_next  = busy;
        count_next = count;
        if (busy) begin
            if (count == Width'(FrameEnd - 1)) begin
                busy_next  = 1'b0;
                count_next = '0;
            end else begin
                count_next = count + 1'b1;
            end
        end else if (start) begin
            busy_next  = 1'b1;
            count_next = '0;
        end
    end

    // Output decode
    // Outputs are registered from the next state, so each event lands on the
    // clock edge of its own cycle with no decode glitch at the pins.
    logic tx_next, shunt_next, series_next, reset_next;

    always_comb begin
        tx_next     = busy_next && (count_next < Width'(BurstEnd))
                      && ((count_next / Width'(HALF_PERIOD)) % 2 == 0);
        shunt_next  = !(busy_next && count_next >= Width'(ShuntOff));
        series_next = busy_next && count_next >= Width'(SeriesOn)
                      && count_next < Width'(SeriesOff);
        reset_next  = !(busy_next && count_next >= Width'(ResetOff)
                        && count_next < Width'(ResetOn));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            count     <= '0;
            tx        <= 1'b0;
            shunt_on  <= 1'b1;
            series_on <= 1'b0;
            reset_on  <= 1'b1;
        end else begin
            busy      <= busy_next;
            count     <= count_next;
            tx        <= tx_next;
            shunt_on  <= shunt_next;
            series_on <= series_next;
            reset_on  <= reset_next;
        end
    end

endmodule
