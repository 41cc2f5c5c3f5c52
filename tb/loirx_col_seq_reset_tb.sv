// -----------------------------------------------------------------------------
//  loirx_col_seq_reset_tb.sv    Column sequencer outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loirx_col_seq_reset_tb;

    localparam real Period = 52.08;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'bx;
    logic [2:0] row   = 3'bxxx;
    logic       tx, shunt_on, series_on, reset_on;
    logic [7:0] row_sel;

    int unknowns = 0;

    loirx_col_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .row       (row),
        .tx        (tx),
        .shunt_on  (shunt_on),
        .series_on (series_on),
        .reset_on  (reset_on),
        .row_sel   (row_sel)
    );

    always #(Period / 2) clk = ~clk;

    task automatic check_known(input string name, input logic [7:0] value, input string when);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN at %0.2f ns %s: %s is %b", $realtime, when, name, value);
        end
    endtask

    task automatic sample(input string when);
        check_known("tx", tx, when);
        check_known("shunt_on", shunt_on, when);
        check_known("series_on", series_on, when);
        check_known("reset_on", reset_on, when);
        check_known("row_sel", row_sel, when);
    endtask

    initial begin
        // Reset in mid-cycle, before any clock edge, with start and row unknown
        // Only tx and the series switch clear at once. The shunt, SW2 and the
        // row select follow the clock and are known from its sixth edge.
        #(Period / 4) rst_n = 1'b0;
        #1 begin
            check_known("tx", tx, "just after reset");
            check_known("series_on", series_on, "just after reset");
        end
        repeat (6) @(negedge clk);

        // Clock edges during reset
        repeat (8) begin
            @(negedge clk);
            sample("during reset");
        end

        // Release with start low and the row still unknown
        start = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (16) begin
            @(negedge clk);
            sample("after release");
        end

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
