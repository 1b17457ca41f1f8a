// ============================================================================
// rx_sequencer_model.sv
// Cycle model of the sequencer, from the timing table
// ============================================================================

`timescale 1ns / 1ps

module rx_sequencer_model #(
    parameter realtime PERIOD       = 20.0,
    parameter int      RESET_STAGES = 2,
    parameter int      SYNC_STAGES  = 2,
    parameter int      N_SLEEP      = 50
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

    // ------------------------------------------------------------------------
    // Wake-up steps, time after RX_EN
    // ------------------------------------------------------------------------

    localparam realtime T_EN      = 60.0;
    localparam realtime T_PRE_LNA = 300.0;
    localparam realtime T_PRE_DRV = 360.0;
    localparam realtime T_CONNECT = 400.0;
    localparam realtime T_READY   = 600.0;

    // RX_EN is taken to rise just after the last edge before it, so the first
    // edge that can act on it comes one stage after the synchroniser.
    localparam realtime T_SEEN = (SYNC_STAGES + 1) * PERIOD;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    typedef enum {ASLEEP, AWAKE} mode_t;

    mode_t                  mode;
    int                     released;      // clock edges since RST_N rose
    logic [SYNC_STAGES-1:0] stages;        // RX_EN synchroniser, oldest on top
    int                     slept;         // cycles since sleep began
    realtime                since_rx_en;   // wake-up time reached

    // Every output follows the time reached in the wake-up
    function automatic void show();
        bit up = (mode == AWAKE);
        en      =   up && since_rx_en >= T_EN;
        pre_lna = !(up && since_rx_en >= T_PRE_LNA);
        pre_drv = !(up && since_rx_en >= T_PRE_DRV);
        connect =   up && since_rx_en >= T_CONNECT;
        ready   =   up && since_rx_en >= T_READY;
    endfunction

    function automatic void go_to_sleep();
        mode        = ASLEEP;
        slept       = 0;
        since_rx_en = 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // One clock cycle
    // ------------------------------------------------------------------------

    // Reset acts at once. Its release needs RESET_STAGES edges, and the edge
    // that completes it still finds the logic held, so sleep counts from there.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released = 0;
            stages   = '0;
            go_to_sleep();
        end else if (released < RESET_STAGES) begin
            released++;
        end else begin
            bit seen;
            seen   = stages[SYNC_STAGES-1];
            stages = {stages, rx_en};

            case (mode)
                ASLEEP: begin
                    slept++;
                    if (seen && slept >= N_SLEEP) begin
                        mode        = AWAKE;
                        since_rx_en = T_SEEN;
                    end
                end
                AWAKE: begin
                    if (!seen) go_to_sleep();
                    else       since_rx_en += PERIOD;
                end
            endcase
        end

        show();
    end

endmodule
