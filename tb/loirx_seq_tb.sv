// -----------------------------------------------------------------------------
//  loirx_seq_tb.sv    Self-checking testbench for the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loirx_seq_tb;

    // Frame, in cycles from the first tx rising edge
    localparam real Period      = 52.08;
    localparam int  HalfCycles  = 4;
    localparam int  Pulses      = 4;
    localparam int  BurstEnd    = 32;
    localparam int  ShuntOff    = 38;
    localparam int  SeriesOn    = 40;
    localparam int  ResetOff    = 70;
    localparam int  ResetOn     = 70 + 192;
    localparam int  SeriesOff   = ResetOn + 2;
    localparam int  ShuntOn     = SeriesOff + 2;
    localparam real BurstMhz    = 2.4;

    logic clk   = 1'b0;
    bit   clock_running = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic tx, shunt_on, series_on, reset_on;

    int failures = 0;
    int checks   = 0;

    // Reference model state
    bit   active = 1'b0;
    int   cycle  = 0;
    event frame_done;

    // Reset window of the model
    // After rst_n falls the outputs are compared only against the order
    // that the reset must take. The sequencer takes a start again once rst_n
    // has been high for four edges and six edges have passed since it fell.
    bit      resetting   = 1'b1;
    int      reset_edges = 0;
    int      free_edges  = 0;
    realtime reset_fall_at;

    loirx_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .tx        (tx),
        .shunt_on  (shunt_on),
        .series_on (series_on),
        .reset_on  (reset_on)
    );

    always #(Period / 2) if (clock_running || clk) clk = ~clk;

    // Check bookkeeping
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_output(input string name, input logic actual, input logic expected);
        string state;
        state = "idle";
        if (active) state = $sformatf("frame cycle %0d", cycle);
        check(actual === expected,
              $sformatf("%s is %b, expected %b (%s)", name, actual, expected, state));
    endtask

    // Reference model
    // The frame runs from cycle 0 to ShuntOn, the first idle cycle, and a start
    // is taken only on an edge that finds the model idle.
    always @(negedge rst_n) begin
        resetting     = 1'b1;
        reset_edges   = 0;
        free_edges    = 0;
        reset_fall_at = $realtime;
        active        = 1'b0;
        cycle         = 0;
    end

    always @(posedge clk) begin
        if (resetting) begin
            reset_edges++;
            if (rst_n) free_edges++;
            if (free_edges >= 4 && reset_edges >= 6) resetting = 1'b0;
        end else if (active) begin
            cycle++;
            if (cycle == ShuntOn) begin
                active = 1'b0;
                -> frame_done;
            end
        end else if (start) begin
            active = 1'b1;
            cycle  = 0;
            clear_edges();
        end
    end

    function automatic logic expected_tx();
        return active && cycle < BurstEnd && (cycle % (2 * HalfCycles)) < HalfCycles;
    endfunction

    function automatic logic expected_shunt();
        return !(active && cycle >= ShuntOff && cycle < ShuntOn);
    endfunction

    function automatic logic expected_series();
        return active && cycle >= SeriesOn && cycle < SeriesOff;
    endfunction

    function automatic logic expected_reset();
        return !(active && cycle >= ResetOff && cycle < ResetOn);
    endfunction

    // Output comparison, every cycle
    always @(negedge clk) begin
        if (!resetting) begin
            check_output("tx", tx, expected_tx());
            check_output("shunt_on", shunt_on, expected_shunt());
            check_output("series_on", series_on, expected_series());
            check_output("reset_on", reset_on, expected_reset());
        end
        check(!(shunt_on === 1'b1 && series_on === 1'b1), "shunt_on and series_on both high");
    end

    // Edge times of the current frame
    realtime tx_rise [Pulses];
    realtime tx_fall [Pulses];
    int      tx_rises, tx_falls;
    realtime shunt_fall, series_rise, reset_fall, reset_rise, series_fall, shunt_rise;
    int      switch_edges;

    function automatic void clear_edges();
        tx_rises     = 0;
        tx_falls     = 0;
        switch_edges = 0;
    endfunction

    always @(posedge tx) begin
        if (tx_rises < Pulses) tx_rise[tx_rises] = $realtime;
        tx_rises++;
    end

    always @(negedge tx) begin
        if (tx_falls < Pulses) tx_fall[tx_falls] = $realtime;
        tx_falls++;
    end

    always @(negedge shunt_on)  begin shunt_fall  = $realtime; switch_edges++; end
    always @(posedge series_on) begin series_rise = $realtime; switch_edges++; end
    always @(negedge reset_on)  begin reset_fall  = $realtime; switch_edges++; end
    always @(posedge reset_on)  begin reset_rise  = $realtime; switch_edges++; end
    always @(negedge series_on) begin series_fall = $realtime; switch_edges++; end
    always @(posedge shunt_on)  begin shunt_rise  = $realtime; switch_edges++; end

    // The shunt closes two cycles or more after the series switch opens,
    // in a frame and in a reset, and the two are never high together even
    // between clock edges.
    always @(posedge shunt_on)
        check($realtime - series_fall > 2 * Period - 0.1,
              $sformatf("shunt closed %0.2f ns after the series switch opened",
                        $realtime - series_fall));

    always @(shunt_on or series_on)
        if (shunt_on === 1'b1 && series_on === 1'b1)
            check(1'b0, "shunt_on and series_on both high between clock edges");

    // Frame checks
    // Edge times are taken from the first tx rising edge, and each must fall
    // on its own clock edge to within 0.02 of a cycle.
    task automatic check_event(input string name, input realtime at, input int expected);
        real cycles;
        cycles = (at - tx_rise[0]) / Period;
        check(cycles > expected - 0.02 && cycles < expected + 0.02,
              $sformatf("%s at cycle %0.2f, expected %0d", name, cycles, expected));
    endtask

    task automatic check_frame();
        real period, duty;

        check(tx_rises == Pulses, $sformatf("%0d tx pulses, expected %0d", tx_rises, Pulses));
        check(tx_falls == Pulses, $sformatf("%0d tx falling edges, expected %0d", tx_falls, Pulses));
        check(switch_edges == 6, $sformatf("%0d switch edges, expected 6", switch_edges));
        if (tx_rises < Pulses || tx_falls < Pulses) return;

        // Burst
        for (int pulse = 0; pulse < Pulses; pulse++) begin
            check_event($sformatf("tx rise %0d", pulse), tx_rise[pulse], 2 * HalfCycles * pulse);
            check_event($sformatf("tx fall %0d", pulse), tx_fall[pulse], 2 * HalfCycles * pulse + HalfCycles);
            duty = (tx_fall[pulse] - tx_rise[pulse]) / (2 * HalfCycles * Period);
            check(duty > 0.499 && duty < 0.501, $sformatf("tx pulse %0d duty %0.3f", pulse, duty));
            if (pulse > 0) begin
                period = tx_rise[pulse] - tx_rise[pulse - 1];
                check(1e3 / period > 0.999 * BurstMhz && 1e3 / period < 1.001 * BurstMhz,
                      $sformatf("tx period %0.2f ns, not %0.1f MHz", period, BurstMhz));
            end
        end

        // Switch events
        check_event("shunt off", shunt_fall, ShuntOff);
        check_event("series on", series_rise, SeriesOn);
        check_event("SW2 open", reset_fall, ResetOff);
        check_event("SW2 closed", reset_rise, ResetOn);
        check_event("series off", series_fall, SeriesOff);
        check_event("shunt on", shunt_rise, ShuntOn);

        // Order
        check(shunt_fall < series_rise, "series closed before the shunt opened");
        check(series_fall < shunt_rise, "shunt closed before the series switch opened");
        check(reset_fall > series_rise, "SW2 opened before the series switch closed");
        check(reset_rise < series_fall, "series switch opened before SW2 closed");
    endtask

    always @(frame_done) begin
        @(negedge clk);
        check_frame();
    end

    // Stimulus helpers
    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_cycle(input int target);
        do @(negedge clk); while (!(active && cycle == target));
    endtask

    task automatic check_safe(input string when);
        check(tx === 1'b0 && shunt_on === 1'b1 && series_on === 1'b0 && reset_on === 1'b1,
              $sformatf("not in the safe state %s (tx %b shunt %b series %b reset %b)",
                        when, tx, shunt_on, series_on, reset_on));
    endtask

    // Watchdog
    initial begin
        #(Period * 20000);
        check(1'b0, "time-out");
        finish();
    end

    task automatic finish();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    endtask

    // Tests
    initial begin
        // Reset from the unknown state at power-up
        idle(8);
        check_safe("in reset");
        rst_n = 1'b1;
        idle(10);
        check_safe("when idle after reset");

        // Full frame
        pulse_start();
        @(frame_done);
        idle(5);

        // Start during a frame
        fork
            begin
                wait_cycle(2);
                start = 1'b1;
                idle(1);
                start = 1'b0;
                wait_cycle(SeriesOn);
                start = 1'b1;
                idle(1);
                start = 1'b0;
                wait_cycle(150);
                start = 1'b1;
                idle(1);
                start = 1'b0;
                wait_cycle(ShuntOn - 1);
                start = 1'b1;
                idle(1);
                start = 1'b0;
            end
            pulse_start();
        join
        idle(10);
        check(!active, "frame restarted by a start during a frame");

        // Start held high
        @(negedge clk) start = 1'b1;
        repeat (3) @(frame_done);
        @(negedge clk) start = 1'b0;
        idle(5);

        // Back-to-back frames
        pulse_start();
        repeat (2) begin
            @(frame_done);
            pulse_start();
        end
        @(frame_done);
        idle(5);

        // Reset in the burst, with the shunt open before the series switch
        // closes, in the receive window and as SW2 closes; then a one-cycle
        // pulse and a 5 ns pulse in the receive window
        reset_at(17, 8);
        reset_at(ShuntOff + 1, 8);
        reset_at(120, 8);
        reset_at(ResetOn, 8);
        reset_at(121, 1);
        reset_pulse_at(122);

        // Reset with the clock stopped in the receive window
        reset_without_clock(100);

        idle(5);
        finish();
    end

    // Order of a reset
    // tx and the series switch fall with rst_n, and nothing else moves
    // before a clock edge. The shunt closes on the third edge and SW2 on the
    // fifth, each only if it is not already in its reset state.
    logic shunt_before, sw2_before;

    task automatic assert_reset(input int target);
        pulse_start();
        wait_cycle(target - 1);
        @(posedge clk) #13;
        shunt_before = shunt_on;
        sw2_before   = reset_on;
        rst_n        = 1'b0;
        #1 check(tx === 1'b0 && series_on === 1'b0,
                 $sformatf("tx %b series %b 1 ns after reset at frame cycle %0d",
                           tx, series_on, target));
        check(shunt_on === shunt_before && reset_on === sw2_before,
              $sformatf("shunt or SW2 moved with rst_n at frame cycle %0d", target));
    endtask

    task automatic check_reset_order(input int target);
        realtime edge_three;
        edge_three = reset_fall_at - 13 + 3 * Period;
        if (shunt_before !== 1'b1)
            check(shunt_rise > edge_three - 1 && shunt_rise < edge_three + 1,
                  $sformatf("shunt closed %0.2f ns after reset at frame cycle %0d",
                            shunt_rise - reset_fall_at, target));
        if (sw2_before !== 1'b1)
            check(reset_rise > edge_three + 2 * Period - 1 && reset_rise < edge_three + 2 * Period + 1,
                  $sformatf("SW2 closed %0.2f ns after reset at frame cycle %0d",
                            reset_rise - reset_fall_at, target));
    endtask

    task automatic after_reset();
        idle(10);
        check_safe("when idle after a reset in a frame");
        pulse_start();
        @(frame_done);
        idle(5);
    endtask

    // Reset held for a number of cycles, with start high during the first two
    task automatic reset_at(input int target, input int cycles);
        assert_reset(target);
        start = 1'b1;
        idle(cycles < 2 ? cycles : 2);
        start = 1'b0;
        if (cycles > 2) idle(cycles - 2);
        @(negedge clk) rst_n = 1'b1;
        idle(8);
        check_reset_order(target);
        after_reset();
    endtask

    task automatic reset_pulse_at(input int target);
        assert_reset(target);
        #4 rst_n = 1'b1;
        idle(8);
        check_reset_order(target);
        after_reset();
    endtask

    // With the clock stopped, rst_n clears tx and the series switch and the
    // rest waits for the clock.
    task automatic reset_without_clock(input int target);
        pulse_start();
        wait_cycle(target - 1);
        @(posedge clk) #13;
        clock_running = 1'b0;
        #(Period);
        shunt_before = shunt_on;
        sw2_before   = reset_on;
        rst_n        = 1'b0;
        #(20 * Period);
        check(tx === 1'b0 && series_on === 1'b0 && shunt_on === shunt_before
              && reset_on === sw2_before,
              $sformatf("with the clock stopped: tx %b series %b shunt %b SW2 %b",
                        tx, series_on, shunt_on, reset_on));
        clock_running = 1'b1;
        idle(8);
        check_safe("8 cycles after the clock restarts in reset");
        @(negedge clk) rst_n = 1'b1;
        after_reset();
    endtask

endmodule
