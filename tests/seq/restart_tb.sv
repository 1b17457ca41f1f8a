// ============================================================================
// restart_tb.sv
// Restart and reset cases of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module restart_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam realtime PERIOD = 20.0;
    localparam realtime SKEW   = 7.0;

    localparam int EN      = 0;
    localparam int PRE_LNA = 1;
    localparam int PRE_DRV = 2;
    localparam int CONNECT = 3;
    localparam int READY   = 4;

    // Nominal step times after RX_EN, and the same in clock edges. These are
    // variables because Icarus takes no unpacked array parameters.
    realtime step_time [5] = '{60.0, 300.0, 360.0, 400.0, 420.0};
    int      step_edge [5] = '{3,    15,    18,    20,    21};

    localparam int N_SLEEP     = 50;
    localparam int SLEEP_EDGE  = 3;     // edge after RX_EN falls
    localparam int RESET_EDGES = 2;     // reset synchroniser

    // Output patterns as {ready, connect, pre_drv, pre_lna, en}
    localparam logic [4:0] ASLEEP = 5'b00110;
    localparam logic [4:0] AWAKE  = 5'b11001;

    // ------------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------------

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic rx_en = 1'b0;
    wire  en, pre_lna, pre_drv, connect, ready;

    always #(PERIOD / 2) clk = ~clk;

    rx_sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .rx_en   (rx_en),
        .en      (en),
        .pre_lna (pre_lna),
        .pre_drv (pre_drv),
        .connect (connect),
        .ready   (ready)
    );

    wire [4:0] outputs = {ready, connect, pre_drv, pre_lna, en};

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Blocking count, so that it has moved on before any flop output changes.
    // Waits on counted rather than on clk, which would race with the count.
    int   edges = 0;
    event counted;

    always @(posedge clk) begin
        edges = edges + 1;
        -> counted;
    end

    int         change_edge [5];
    realtime    change_time [5];
    logic [4:0] last_outputs;

    always @(outputs) begin
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== last_outputs[i]) begin
                change_edge[i] = edges;
                change_time[i] = $realtime;
            end
        last_outputs = outputs;
    end

    // Unknown outputs and release order, from the first reset on. Outputs
    // change just after a rising edge, so a sample on the falling edge holds
    // the previous cycle and pre_drv must not fall with pre_lna.
    bit reset_seen      = 0;
    bit lna_released    = 0;
    int unknown_samples = 0;
    int order_errors    = 0;
    int driver_releases = 0;

    always @(negedge clk) begin
        lna_released = (pre_lna === 1'b0);
        if (reset_seen) begin
            if ($isunknown(outputs)) unknown_samples++;
            if (pre_drv === 1'b0 && pre_lna !== 1'b0) order_errors++;
        end
    end

    always @(negedge pre_drv) begin
        driver_releases++;
        if (!lna_released) order_errors++;
    end

    // ------------------------------------------------------------------------
    // Checks and stimulus
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Changes RX_EN and returns the number of the last edge before the
    // change, so that edge mark + n is the n-th edge after it
    task automatic set_rx_en(input logic value, output int mark,
                             output realtime time_of_change);
        rx_en          = value;
        mark           = edges;
        time_of_change = $realtime;
    endtask

    task automatic drive_rx_en(input logic value, input realtime phase,
                               output int mark, output realtime time_of_change);
        @(posedge clk);
        #(phase);
        set_rx_en(value, mark, time_of_change);
    endtask

    task automatic wait_for_edge(input int number);
        while (edges < number) @(counted);
        #(SKEW);
    endtask

    // Every step of a wake-up whose en rose on edge first
    task automatic check_wake(input int first, input string label);
        wait_for_edge(first + step_edge[READY] - step_edge[EN]);
        for (int i = 0; i < 5; i++) begin
            int expected = first + step_edge[i] - step_edge[EN];
            check(outputs[i] === AWAKE[i] && change_edge[i] == expected,
                  $sformatf("%s: output %0d changed on edge %0d, expected %0d",
                            label, i, change_edge[i], expected));
        end
    endtask

    // Every output back to sleep on edge expected, each changed one on it
    task automatic check_sleep(input int expected, input logic [4:0] previous,
                               input string label);
        wait_for_edge(expected);
        for (int i = 0; i < 5; i++)
            check(outputs[i] === ASLEEP[i] &&
                  (previous[i] === ASLEEP[i] || change_edge[i] == expected),
                  $sformatf("%s: output %0d is %b, changed on edge %0d, expected %0d",
                            label, i, outputs[i], change_edge[i], expected));
    endtask

    task automatic settle_asleep();
        int      mark;
        realtime moment;
        if (rx_en) drive_rx_en(1'b0, SKEW, mark, moment);
        repeat (SLEEP_EDGE + N_SLEEP + 2) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int          mark, drop, rise, release_mark;
        realtime     moment;
        logic [4:0]  previous;
        static realtime phases [3] = '{1.0, 7.0, 19.0};

        // Reset, outputs known at once without a clock edge
        #2 rst_n = 1'b0;
        #1 reset_seen = 1;
        check(!$isunknown(outputs) && outputs === ASLEEP,
              $sformatf("outputs %b during reset", outputs));
        @(posedge clk);
        #(SKEW) rst_n = 1'b1;
        repeat (RESET_EDGES + N_SLEEP + 2) @(posedge clk);
        check(outputs === ASLEEP, "asleep after reset");

        // (a) normal wake at three clock phases
        foreach (phases[p]) begin
            drive_rx_en(1'b1, phases[p], mark, moment);
            check_wake(mark + step_edge[EN], $sformatf("wake at phase %0.0f ns", phases[p]));
            for (int i = 0; i < 5; i++)
                check(change_time[i] - moment >  step_time[i] - PERIOD &&
                      change_time[i] - moment <= step_time[i],
                      $sformatf("step %0d at %0.1f ns after RX_EN", i,
                                change_time[i] - moment));
            settle_asleep();
        end

        // (b) RX_EN dropped after each step and raised one cycle later
        for (int step = EN; step <= READY; step++) begin
            drive_rx_en(1'b1, SKEW, mark, moment);
            wait_for_edge(mark + step_edge[step]);
            check(change_edge[step] == mark + step_edge[step],
                  $sformatf("step %0d taken before the drop", step));
            previous = outputs;
            set_rx_en(1'b0, drop, moment);
            drive_rx_en(1'b1, SKEW, rise, moment);
            check_sleep(drop + SLEEP_EDGE, previous, $sformatf("drop after step %0d", step));
            check_wake(drop + SLEEP_EDGE + N_SLEEP, $sformatf("restart after step %0d", step));
            settle_asleep();
        end

        // (c) RX_EN low for 0.5 us: the wake-up waits for the hold
        drive_rx_en(1'b1, SKEW, mark, moment);
        check_wake(mark + step_edge[EN], "wake before the short low");
        set_rx_en(1'b0, drop, moment);
        check_sleep(drop + SLEEP_EDGE, AWAKE, "drop before the short low");
        while (edges < drop + 24) @(counted);
        drive_rx_en(1'b1, SKEW, rise, moment);
        check(rise - drop == 25, "low for 0.5 us");
        check_wake(drop + SLEEP_EDGE + N_SLEEP, "wake after the short low");

        // Least low time for an immediate wake-up is N_SLEEP cycles
        drive_rx_en(1'b0, SKEW, drop, moment);
        repeat (N_SLEEP - 1) @(posedge clk);
        drive_rx_en(1'b1, SKEW, rise, moment);
        check(rise - drop == N_SLEEP, "low for N_SLEEP cycles");
        check_wake(rise + step_edge[EN], "wake after N_SLEEP cycles low");

        drive_rx_en(1'b0, SKEW, drop, moment);
        repeat (N_SLEEP - 2) @(posedge clk);
        drive_rx_en(1'b1, SKEW, rise, moment);
        check(rise - drop == N_SLEEP - 1, "low for N_SLEEP - 1 cycles");
        check_wake(rise + step_edge[EN] + 1, "wake after N_SLEEP - 1 cycles low");

        // (d) reset while awake, released with RX_EN high
        @(posedge clk);
        #(SKEW) rst_n = 1'b0;
        #1 check(outputs === ASLEEP, $sformatf("outputs %b just after reset", outputs));
        repeat (3) @(posedge clk);
        #(SKEW) rst_n = 1'b1;
        release_mark = edges;
        check_wake(release_mark + RESET_EDGES + N_SLEEP, "wake after reset release");

        // (e) release order and unknown outputs over every case
        check(driver_releases > 0 && order_errors == 0,
              $sformatf("%0d pre_drv releases, %0d out of order",
                        driver_releases, order_errors));
        check(unknown_samples == 0,
              $sformatf("%0d unknown output samples after reset", unknown_samples));
        $display("unknown outputs after reset: %0d", unknown_samples);

        if (failed > 0) $fatal(1, "restart cases failed");
        $finish(0);
    end

    initial begin
        #200us;
        check(0, "timeout");
        $fatal(1, "restart bench timed out");
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
