// ============================================================================
// rx_sequencer_tb.sv
// Self-checking testbench of the sequencer against its model
// ============================================================================

`timescale 1ns / 1ps

module rx_sequencer_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam realtime PERIOD       = 20.0;
    localparam int      N_SLEEP      = 50;
    localparam int      SYNC_STAGES  = 2;
    localparam int      RESET_STAGES = 2;
    localparam int      WAKE_EDGES   = 30;      // RX_EN to READY
    localparam int      SEEN_EDGES   = SYNC_STAGES + 1;

    // Step times after RX_EN, in output order. Variables, because Icarus
    // takes no unpacked array parameters.
    realtime step_time [5] = '{60.0, 300.0, 360.0, 400.0, 600.0};
    string   names     [5] = '{"en", "pre_lna", "pre_drv", "connect", "ready"};

    // Random runs
    localparam int RANDOM_CYCLES = 40000;
    int random_seeds [3] = '{1, 2718, 31415};

    // A complete run ends near 2.9 ms
    localparam realtime TIME_LIMIT = 5.0e6;

    // ------------------------------------------------------------------------
    // Design under test and model
    // ------------------------------------------------------------------------

    logic clk   = 1'b0;
    logic rx_en = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = ~clk;

    wire en, pre_lna, pre_drv, connect, ready;
    wire model_en, model_pre_lna, model_pre_drv, model_connect, model_ready;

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

    rx_sequencer_model #(
        .PERIOD       (PERIOD),
        .RESET_STAGES (RESET_STAGES),
        .SYNC_STAGES  (SYNC_STAGES),
        .N_SLEEP      (N_SLEEP)
    ) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .rx_en   (rx_en),
        .en      (model_en),
        .pre_lna (model_pre_lna),
        .pre_drv (model_pre_drv),
        .connect (model_connect),
        .ready   (model_ready)
    );

    // Bit i is names[i]
    wire [4:0] outputs  = {ready, connect, pre_drv, pre_lna, en};
    wire [4:0] expected = {model_ready, model_connect, model_pre_drv,
                           model_pre_lna, model_en};

    // ------------------------------------------------------------------------
    // Tallies
    // ------------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;

    string case_name     = "";
    int    case_runs     = 0;
    int    case_cycles   = 0;
    int    case_wakes    = 0;
    int    case_resets   = 0;
    int    case_failures = 0;

    function automatic void fail(input string what);
        failures++;
        case_failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
    endfunction

    function automatic void end_case();
        if (case_name != "")
            $display("case %-24s %4d runs %7d cycles %5d wake-ups %4d resets %5d failures",
                     case_name, case_runs, case_cycles, case_wakes, case_resets,
                     case_failures);
    endfunction

    function automatic void begin_case(input string name);
        end_case();
        case_name     = name;
        case_runs     = 0;
        case_cycles   = 0;
        case_wakes    = 0;
        case_resets   = 0;
        case_failures = 0;
    endfunction

    always @(posedge model_ready) case_wakes++;
    always @(negedge rst_n)       case_resets++;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // The wake-up only ever advances, so these are the only legal patterns
    function automatic bit in_order(input logic [4:0] value);
        case (value)
            5'b00110, 5'b00111, 5'b00101, 5'b00001, 5'b01001, 5'b11001: return 1'b1;
            default:                                                    return 1'b0;
        endcase
    endfunction

    function automatic void compare();
        for (int i = 0; i < 5; i++) begin
            if ($isunknown(outputs[i])) unknown_outputs++;
            if (outputs[i] !== expected[i])
                fail($sformatf("%s is %b, model %b", names[i], outputs[i], expected[i]));
        end
        if (!$isunknown(outputs) && !in_order(outputs))
            fail($sformatf("outputs {ready, connect, pre_drv, pre_lna, en} %b out of order",
                           outputs));
    endfunction

    // Outputs are steady at the falling edge, and a reset between two
    // falling edges is checked just after it falls
    int      edges      = 0;
    realtime last_edge  = -1.0;
    realtime last_reset = -1.0;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    always @(negedge clk) begin
        case_cycles++;
        compare();
    end

    always @(negedge rst_n) begin
        last_reset = $realtime;
        #0.1 compare();
    end

    // Outputs may only change on a rising edge or on reset
    realtime    change_time [5];
    logic [4:0] last_outputs;

    always @(outputs) begin
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== last_outputs[i]) begin
                change_time[i] = $realtime;
                if ($realtime != last_edge && $realtime != last_reset)
                    fail($sformatf("%s changed away from a clock edge", names[i]));
            end
        last_outputs = outputs;
    end

    // Every step within one period of its time after the RX_EN rise
    function automatic void check_steps(input realtime rise, input string label);
        for (int i = 0; i < 5; i++) begin
            realtime delay = change_time[i] - rise;
            if (change_time[i] < rise || delay <= step_time[i] - PERIOD || delay > step_time[i])
                fail($sformatf("%s: %s changed %0.3f ns after RX_EN, table %0.1f ns",
                               label, names[i], delay, step_time[i]));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // n rising edges, then phase ns
    task automatic after_edges(input int n, input realtime phase);
        repeat (n) @(posedge clk);
        #(phase);
    endtask

    // Awake to asleep, with the sleep hold completed
    task automatic fall_asleep();
        after_edges(1, 7.0);
        rx_en = 1'b0;
        after_edges(SEEN_EDGES + N_SLEEP + 4, 7.0);
    endtask

    // Asleep to awake, READY high
    task automatic wake_up();
        after_edges(1, 7.0);
        rx_en = 1'b1;
        after_edges(WAKE_EDGES + 3, 7.0);
    endtask

    int seed;

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction


    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        realtime rise;
        static realtime phases [7] = '{0.5, 1.0, 7.0, 10.0, 13.0, 19.0, 19.5};
        static int      lows   [7] = '{1, 2, 10, 25, 40, 48, 49};
        static int      pulse_start [7] = '{5, 30, 45, 45, 45, 49, 49};
        static int      pulse_end   [7] = '{40, 49, 50, 51, 52, 51, 53};
        static int      widths [3] = '{0, 1, 3};

        // Reset from time zero, with the clock running. The assignment is
        // nonblocking so that every flop already waits for its edge.
        begin_case("reset_from_time_zero");
        rst_n <= 1'b0;
        case_runs++;
        after_edges(4, 7.0);
        rst_n = 1'b1;
        after_edges(RESET_STAGES + N_SLEEP + 4, 7.0);

        begin_case("reset_with_rx_en_high");
        case_runs++;
        after_edges(1, 3.0);
        rst_n = 1'b0;
        rx_en = 1'b1;
        after_edges(3, 7.0);
        rst_n = 1'b1;
        after_edges(RESET_STAGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
        fall_asleep();

        // Clean wake-ups, RX_EN at every part of the cycle
        begin_case("wake_phase");
        foreach (phases[p]) begin
            case_runs++;
            after_edges(1, phases[p]);
            rx_en = 1'b1;
            rise  = $realtime;
            after_edges(WAKE_EDGES + 3, 7.0);
            check_steps(rise, $sformatf("phase %0.1f ns", phases[p]));
            fall_asleep();
        end

        // RX_EN dropped on every cycle of the wake-up and raised one cycle
        // later, so that the synchroniser sees the low
        begin_case("interrupt");
        for (int k = 1; k <= WAKE_EDGES + 2; k++) begin
            case_runs++;
            after_edges(1, 7.0);
            rx_en = 1'b1;
            after_edges(k, 7.0);
            rx_en = 1'b0;
            after_edges(1, 7.0);
            rx_en = 1'b1;
            after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
            fall_asleep();
        end

        // Least sleep, from READY. RX_EN low for n cycles.
        begin_case("least_sleep");
        wake_up();
        for (int n = N_SLEEP - 5; n <= N_SLEEP + 5; n++) begin
            case_runs++;
            after_edges(1, 7.0);
            rx_en = 1'b0;
            after_edges(n, 7.0);
            rx_en = 1'b1;
            rise  = $realtime;
            after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
            if (n >= N_SLEEP) check_steps(rise, $sformatf("low for %0d cycles", n));
        end
        fall_asleep();

        // Least sleep after a reset, RX_EN raised n cycles after the release
        begin_case("least_sleep_after_reset");
        for (int n = N_SLEEP - 5; n <= N_SLEEP + 5; n++) begin
            case_runs++;
            after_edges(1, 3.0);
            rst_n = 1'b0;
            after_edges(1, 7.0);
            rst_n = 1'b1;
            after_edges(n, 7.0);
            rx_en = 1'b1;
            after_edges(RESET_STAGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
            fall_asleep();
        end

        // RX_EN as a level: a rise during the hold wakes at its end
        begin_case("level");
        wake_up();
        foreach (lows[m]) begin
            case_runs++;
            after_edges(1, 7.0);
            rx_en = 1'b0;
            after_edges(lows[m], 7.0);
            rx_en = 1'b1;
            after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
        end
        fall_asleep();

        // Pulses during the hold, counted from the drop. Only a level still
        // high at the end of the hold wakes the channel.
        begin_case("level_pulse");
        foreach (pulse_start[m]) begin
            case_runs++;
            wake_up();
            after_edges(1, 7.0);
            rx_en = 1'b0;
            after_edges(pulse_start[m], 7.0);
            rx_en = 1'b1;
            after_edges(pulse_end[m] - pulse_start[m], 7.0);
            rx_en = 1'b0;
            after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
        end

        // Reset on every cycle of the wake-up, within one cycle or held
        begin_case("reset_during_wake");
        foreach (widths[w])
            for (int k = 0; k <= WAKE_EDGES + 2; k++) begin
                case_runs++;
                after_edges(1, 7.0);
                rx_en = 1'b1;
                after_edges(k, 13.0);
                rst_n = 1'b0;
                if (widths[w] == 0) #4.0;
                else                after_edges(widths[w], 7.0);
                rst_n = 1'b1;
                after_edges(RESET_STAGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
                fall_asleep();
            end

        // Reset on every cycle of the sleep hold, RX_EN high again
        begin_case("reset_during_sleep");
        wake_up();
        for (int j = 0; j <= N_SLEEP + 2; j++) begin
            case_runs++;
            after_edges(1, 7.0);
            rx_en = 1'b0;
            after_edges(1, 7.0);
            rx_en = 1'b1;
            after_edges(SEEN_EDGES - 1 + j, 13.0);
            rst_n = 1'b0;
            after_edges(1, 7.0);
            rst_n = 1'b1;
            after_edges(RESET_STAGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
        end
        fall_asleep();

        // RX_EN pulses and glitches between and across clock edges
        begin_case("rx_en_off_edge");
        case_runs++;
        after_edges(1, 2.0);
        rx_en = 1'b1;
        #15.0 rx_en = 1'b0;
        after_edges(10, 7.0);

        case_runs++;
        after_edges(1, 15.0);
        rx_en = 1'b1;
        #10.0 rx_en = 1'b0;
        after_edges(SEEN_EDGES + N_SLEEP + 4, 7.0);

        case_runs++;
        after_edges(1, 19.5);
        rx_en = 1'b1;
        #21.0 rx_en = 1'b0;
        after_edges(SEEN_EDGES + N_SLEEP + 4, 7.0);

        case_runs++;
        wake_up();
        after_edges(1, 2.0);
        rx_en = 1'b0;
        #15.0 rx_en = 1'b1;
        after_edges(10, 7.0);

        case_runs++;
        after_edges(1, 15.0);
        rx_en = 1'b0;
        #10.0 rx_en = 1'b1;
        after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);

        case_runs++;
        after_edges(1, 19.5);
        rx_en = 1'b0;
        #1.0 rx_en = 1'b1;
        after_edges(SEEN_EDGES + N_SLEEP + WAKE_EDGES + 3, 7.0);
        fall_asleep();

        // Seeded random RX_EN and RST_N
        foreach (random_seeds[s]) begin
            int stop;
            begin_case($sformatf("random_seed_%0d", random_seeds[s]));
            seed = random_seeds[s];
            stop = edges + RANDOM_CYCLES;
            case_runs++;
            while (edges < stop) begin
                int action, slot, gap;
                action = pick(100);
                slot   = pick(20);

                // Gaps around the steps and around the hold are favoured
                case (pick(4))
                    0:       gap = 1 + pick(5);
                    1:       gap = 14 + pick(10);
                    2:       gap = N_SLEEP - 6 + pick(14);
                    default: gap = 60 + pick(80);
                endcase

                // Changes at x.5 ns and glitches ending at x.9 ns after an
                // edge stay clear of both clock edges, so nothing races
                after_edges(gap, slot + 0.5);
                if (action < 8) begin
                    rst_n = 1'b0;
                    if (pick(3) == 0) #(0.4 + pick(20 - slot));
                    else              after_edges(1 + pick(4), pick(20) + 0.5);
                    rst_n = 1'b1;
                end else if (action < 16) begin
                    rx_en = !rx_en;
                    #(0.4 + pick(20 - slot));
                    rx_en = !rx_en;
                end else begin
                    rx_en = !rx_en;
                end
            end
            if (case_wakes == 0 || case_resets == 0)
                fail($sformatf("%0d wake-ups and %0d resets in the run",
                               case_wakes, case_resets));
            fall_asleep();
        end

        end_case();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // ------------------------------------------------------------------------
    // Time limit
    // ------------------------------------------------------------------------

    initial begin
        #(TIME_LIMIT);
        $display("FAIL %s: simulation did not finish by %0.0f ns", case_name, TIME_LIMIT);
        $fatal(1, "time limit");
    end

endmodule
