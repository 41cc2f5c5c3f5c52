// -----------------------------------------------------------------------------
//  loirx_seq_reset_tb.sv    Sequencer outputs after reset with unknown start
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loirx_seq_reset_tb;

    localparam real Period = 52.08;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'bx;
    logic tx, shunt_on, series_on, reset_on;

    int unknowns = 0;

    loirx_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .tx        (tx),
        .shunt_on  (shunt_on),
        .series_on (series_on),
        .reset_on  (reset_on)
    );

    always #(Period / 2) clk = ~clk;

    task automatic check_known(input string name, input logic value, input string when);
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
    endtask

    initial begin
        // Reset in mid-cycle, before any clock edge, with start unknown
        // Only tx and the series switch clear at once. The shunt and SW2
        // follow the clock and are known from its fifth edge.
        #(Period / 4) rst_n = 1'b0;
        #1 begin
            check_known("tx", tx, "just after reset");
            check_known("series_on", series_on, "just after reset");
        end
        repeat (5) @(negedge clk);

        // Clock edges during reset
        repeat (8) begin
            @(negedge clk);
            sample("during reset");
        end

        // Release with start low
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
