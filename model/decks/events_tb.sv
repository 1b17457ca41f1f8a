// ============================================================================
// events_tb.sv
// Output edges of rx_sequencer in the model's wake-up
// ============================================================================

`timescale 1ns / 1ps

// Sources as in the model's wake run, at half swing: the clock rises at
// 5.5 ns and every 20 ns, reset ends at 100.5 ns, RX_EN is high from 1310.5
// to 4010.5 ns and rises again at 5010.5 ns, after the least sleep. Edges are
// printed in ns after that last rise.
module events_tb;

    localparam real CLOCK_RISE = 5.5;
    localparam real RESET_RISE = 100.5;
    localparam real FIRST_RISE = 1310.5;
    localparam real FALL       = 4010.5;
    localparam real WAKE       = 5010.5;

    logic clk = 1'b0, rst_n = 1'b0, rx_en = 1'b0;
    logic en, pre_lna, pre_drv, connect, ready;

    rx_sequencer sequencer (.*);

    initial begin
        #(CLOCK_RISE);
        forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    initial begin
        #(RESET_RISE) rst_n = 1'b1;
        #(FIRST_RISE - RESET_RISE) rx_en = 1'b1;
        #(FALL - FIRST_RISE) rx_en = 1'b0;
        #(WAKE - FALL) rx_en = 1'b1;
        #2000 $finish;
    end

    always @(posedge en)      if ($realtime > WAKE) $display("en = %.3f", $realtime - WAKE);
    always @(negedge pre_lna) if ($realtime > WAKE) $display("pre_lna = %.3f", $realtime - WAKE);
    always @(negedge pre_drv) if ($realtime > WAKE) $display("pre_drv = %.3f", $realtime - WAKE);
    always @(posedge connect) if ($realtime > WAKE) $display("connect = %.3f", $realtime - WAKE);
    always @(posedge ready)   if ($realtime > WAKE) $display("ready = %.3f", $realtime - WAKE);

endmodule
