// -----------------------------------------------------------------------------
//  loirx_col_seq.sv    Column sequencer with one-hot row select
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loirx_col_seq #(
    parameter int WAKE_CYCLES   = 16,
    parameter int BURST_PERIODS = 4,
    parameter int HALF_PERIOD   = 4,
    parameter int SHUNT_CYCLES  = 6,
    parameter int SERIES_CYCLES = 8,
    parameter int SETTLE_CYCLES = 38,
    parameter int RX_CYCLES     = 192
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] row,
    output logic       tx,
    output logic       shunt_on,
    output logic       series_on,
    output logic       reset_on,
    output logic [7:0] row_sel
);

    // Frame events, in cycles from the accepted start
    // The burst begins WAKE_CYCLES after the row is selected, and from there
    // every event falls on the same cycle as in the channel's sequencer.
    localparam int BurstStart = WAKE_CYCLES;
    localparam int BurstEnd   = BurstStart + 2 * HALF_PERIOD * BURST_PERIODS;
    localparam int ShuntOff   = BurstEnd + SHUNT_CYCLES;
    localparam int SeriesOn   = BurstEnd + SERIES_CYCLES;
    localparam int ResetOff   = BurstEnd + SETTLE_CYCLES;
    localparam int ResetOn    = ResetOff + RX_CYCLES;
    localparam int SeriesOff  = ResetOn + 2;
    localparam int ShuntOn    = ResetOn + 4;
    localparam int Release    = ShuntOn + 1;
    localparam int Width      = $clog2(Release + 1);

    // With no wake cycle the row would switch on the edge where tx rises
    if (WAKE_CYCLES < 1) begin : wake_check
        $error("loirx_col_seq: WAKE_CYCLES must be at least 1");
    end

    logic             busy, busy_next;
    logic [Width-1:0] count, count_next;
    logic             accept;

    // Reset request
    // rst_n clears tx and the series switch at once, since neither can harm
    // the pixel on its own. The rest of the reset follows the clock: the
    // request is caught, passed through two flops, and then closes the shunt,
    // SW2 two cycles later and the row one cycle after that, so the series
    // switch is off for at least two cycles before the shunt closes. With the
    // clock stopped, the shunt, SW2 and the row keep their state until it
    // runs again, because no step may overtake the one before it.
    logic       caught;
    logic [1:0] request;
    logic [3:0] unwind, unwind_next;
    logic       stop, closing, pending, close_sw2, release_row;

    assign stop        = request[1];
    assign closing     = stop || unwind[0];
    assign pending     = caught || request[0] || closing;
    assign close_sw2   = unwind[1];
    assign release_row = unwind[2];
    assign unwind_next = (stop || (unwind[0] && !unwind[3])) ? {unwind[2:0], 1'b1} : '0;

    // Frame counter
    // The frame stays busy for one cycle after the shunt closes, so the row is
    // released on its own edge with every frame signal already safe. A start
    // while busy or closing is ignored together with its address. A start in
    // the two cycles before a reset request arrives can still select a row,
    // with tx and the series switch held off, and the reset then releases it.
    always_comb begin
        busy_next  = busy;
        count_next = count;
        accept     = 1'b0;
        if (closing) begin
            busy_next  = 1'b0;
            count_next = '0;
        end else if (busy) begin
            if (count == Width'(Release - 1)) begin
                busy_next  = 1'b0;
                count_next = '0;
            end else begin
                count_next = count + 1'b1;
            end
        end else if (start) begin
            accept     = 1'b1;
            busy_next  = 1'b1;
            count_next = '0;
        end
    end

    // Row decode
    // Every row is deselected between frames, because a selected pixel keeps
    // its LNA powered (0.83 mW). Each frame has its own wake interval for the
    // LNA's restart, so keeping the last row would not shorten a frame.
    logic [7:0] decoded, row_next;

    always_comb begin
        for (int k = 0; k < 8; k++) decoded[k] = (row == 3'(k));
    end

    always_comb begin
        if (closing)        row_next = release_row ? '0 : row_sel;
        else if (accept)    row_next = decoded;
        else if (busy_next) row_next = row_sel;
        else                row_next = '0;
    end

    // Output decode
    // Outputs are registered from the next state, so each event lands on the
    // clock edge of its own cycle with no decode glitch at the pins.
    logic             tx_next, shunt_next, series_next, reset_next;
    logic [Width-1:0] burst_count;

    always_comb begin
        burst_count = count_next - Width'(BurstStart);
        tx_next     = !pending && busy_next && count_next >= Width'(BurstStart)
                      && count_next < Width'(BurstEnd)
                      && ((burst_count / Width'(HALF_PERIOD)) % 2 == 0);
        shunt_next  = closing || !(busy_next && count_next >= Width'(ShuntOff)
                                   && count_next < Width'(ShuntOn));
        series_next = !pending && busy_next && count_next >= Width'(SeriesOn)
                      && count_next < Width'(SeriesOff);
        if (closing) reset_next = reset_on || close_sw2;
        else         reset_next = !(busy_next && count_next >= Width'(ResetOff)
                                    && count_next < Width'(ResetOn));
    end

    // Registers
    // Only tx, the series switch and the catch flop see rst_n directly. The
    // others reach the reset state through the order above, within six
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
        row_sel  <= row_next;
    end

endmodule
