// ============================================================================
// rx_sequencer_cosim.sv
// Sequencer with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice maps the first node of a d_cosim vector to its most significant
// bit, so the deck lists in[2:0] and out[4:0] from the top bit down.
module rx_sequencer_cosim (
    input  logic [2:0] in,
    output logic [4:0] out
);

    // With RST_N high from time 0 the core sees no falling edge of rst_n and
    // its flops stay unknown, because ivlng sets the inputs before the first
    // process runs. The core is therefore reset once at time 0 and follows
    // RST_N from then on.
    logic rst_n;

    initial begin
        rst_n = 1'b1;
        #0 rst_n = 1'b0;
        #0 forever begin
            rst_n = in[1];
            @(in[1]);
        end
    end

    rx_sequencer sequencer (
        .clk     (in[0]),
        .rst_n   (rst_n),
        .rx_en   (in[2]),
        .en      (out[0]),
        .pre_lna (out[1]),
        .pre_drv (out[2]),
        .connect (out[3]),
        .ready   (out[4])
    );

endmodule
