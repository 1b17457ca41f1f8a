// ============================================================================
// rx_sequencer.sv
// Sleep and wake-up sequencer of the receive channel
// ============================================================================

`timescale 1ns / 1ps

module rx_sequencer #(
    // Steps, in clock edges after RX_EN rises. The synchroniser and the state
    // register take three edges, so no step can come before edge 3.
    parameter int N_EN      = 3,
    parameter int N_PRE_LNA = 15,
    parameter int N_PRE_DRV = 18,
    parameter int N_CONNECT = 20,
    parameter int N_READY   = 30,   // after the worst settling of OUT, 533 ns

    // Least sleep before a new wake-up, in cycles
    parameter int N_SLEEP   = 50
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rx_en,
    output logic en,
    output logic pre_lna,
    output logic pre_drv,
    output logic connect,
    output logic ready
);

    localparam int SEEN  = 3;    // first edge on which RX_EN is seen
    localparam int LAST  = (N_SLEEP > N_READY) ? N_SLEEP : N_READY;
    localparam int WIDTH = $clog2(LAST + 1);

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    // Reset is asserted at once and released on a clock edge, so that no
    // state flop sees its reset removed close to an edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic rx_en_meta, rx_en_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {rx_en_sync, rx_en_meta} <= 2'b00;
        else          {rx_en_sync, rx_en_meta} <= {rx_en_meta, rx_en};

    // ------------------------------------------------------------------------
    // Mode and count
    // ------------------------------------------------------------------------

    // Asleep, count is the number of cycles of sleep at the next edge and
    // stops at N_SLEEP. Awake, it is the number of the current edge after
    // RX_EN rose and stops at N_READY.
    logic             awake, awake_next;
    logic [WIDTH-1:0] count, count_next;

    always_comb begin
        awake_next = awake;
        count_next = count;

        if (awake && !rx_en_sync) begin
            awake_next = 1'b0;
            count_next = WIDTH'(1);
        end else if (!awake && count == WIDTH'(N_SLEEP) && rx_en_sync) begin
            awake_next = 1'b1;
            count_next = WIDTH'(SEEN);
        end else if (count != WIDTH'(awake ? N_READY : N_SLEEP)) begin
            count_next = count + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // State and outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            awake   <= 1'b0;
            count   <= WIDTH'(1);
            en      <= 1'b0;
            pre_lna <= 1'b1;
            pre_drv <= 1'b1;
            connect <= 1'b0;
            ready   <= 1'b0;
        end else begin
            awake   <= awake_next;
            count   <= count_next;
            en      <=   awake_next && count_next >= WIDTH'(N_EN);
            pre_lna <= !(awake_next && count_next >= WIDTH'(N_PRE_LNA));
            pre_drv <= !(awake_next && count_next >= WIDTH'(N_PRE_DRV));
            connect <=   awake_next && count_next >= WIDTH'(N_CONNECT);
            ready   <=   awake_next && count_next >= WIDTH'(N_READY);
        end

endmodule
