* ============================================================================
* logic.inc
* Icarus model of the sequencer for rx_logic
* ============================================================================

.model rx_seq_cosim d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/rtl/rx_sequencer_cosim.vvp"]
