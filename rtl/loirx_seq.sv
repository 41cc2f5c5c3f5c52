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

    // Reset request
    // rst_n clears tx and the series switch at once, since neither can harm
    // the channel on its own. The rest of the reset follows the clock: the
    // request is caught, passed through two flops, and then closes the shunt
    // and SW2 two cycles later, so the series switch is off for at least two
    // cycles before the shunt closes. With the clock stopped, the shunt and
    // SW2 keep their state until it runs again, because no step may overtake
    // the one before it.
    logic       caught;
    logic [1:0] request;
    logic [2:0] unwind, unwind_next;
    logic       stop, closing, pending, close_sw2;

    assign stop        = request[1];
    assign closing     = stop || unwind[0];
    assign pending     = caught || request[0] || closing;
    assign close_sw2   = unwind[1];
    assign unwind_next = (stop || (unwind[0] && !unwind[2])) ? {unwind[1:0], 1'b1} : '0;

    // Frame counter
    // A start while busy or closing is ignored, and a start on the last cycle
    // waits for the next idle cycle, so frames never overlap. A start in the
    // two cycles before a reset request arrives is dropped by the reset with
    // tx and the series switch held off.
    always_comb begin
        busy_next  = busy;
        count_next = count;
        if (closing) begin
            busy_next  = 1'b0;
            count_next = '0;
        end else if (busy) begin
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
        tx_next     = !pending && busy_next && (count_next < Width'(BurstEnd))
                      && ((count_next / Width'(HALF_PERIOD)) % 2 == 0);
        shunt_next  = closing || !(busy_next && count_next >= Width'(ShuntOff));
        series_next = !pending && busy_next && count_next >= Width'(SeriesOn)
                      && count_next < Width'(SeriesOff);
        if (closing) reset_next = reset_on || close_sw2;
        else         reset_next = !(busy_next && count_next >= Width'(ResetOff)
                                    && count_next < Width'(ResetOn));
    end

    // Registers
    // Only tx, the series switch and the catch flop see rst_n directly. The
    // others reach the reset state through the order above, within five
    // clock edges of rst_n falling, from any state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            caught    <= 1'b1;
            tx        <= 1'b0;
            series_on <= 1'b0;
        end else begin
            caught    <= 1'b0;
            tx        <= tx_next;
            series_on <= series_next;
        end
    end

    always_ff @(posedge clk) begin
        request  <= {request[0], caught};
        unwind   <= unwind_next;
        busy     <= busy_next;
        count    <= count_next;
        shunt_on <= shunt_next;
        reset_on <= reset_next;
    end

endmodule
