* ============================================================================
* rx_logic.spice
* Sequencer co-simulation with kit output buffers
* ============================================================================

.subckt rx_logic VDDD VSSD CLK RST_N RX_EN en pre_lna pre_drv connect READY

* ---------------------------------------------------------------- inputs
* Threshold at half of VDDD with no band, so every input is 0 or 1. The
* bridges read VDDD from the parameter vddd, which every deck sets.
ainputs [%vd(RX_EN VSSD) %vd(RST_N VSSD) %vd(CLK VSSD)]
+       [rx_en_d rst_n_d clk_d] rx_logic_adc
.model rx_logic_adc adc_bridge in_low={vddd/2} in_high={vddd/2}

* ---------------------------------------------------------------- sequencer
* Model rx_seq_cosim is defined by the deck, because it holds the path of the
* compiled design. Vectors are listed from the top bit down.
* d_cosim holds every output at 0 in the operating point, so pre_lna and
* pre_drv are low there and rise about 2 ns into the transient.
asequencer [rx_en_d rst_n_d clk_d]
+          [ready_d connect_d pre_drv_d pre_lna_d en_d] rx_seq_cosim

* ---------------------------------------------------------------- outputs
aoutputs [ready_d connect_d pre_drv_d pre_lna_d en_d]
+        [ready_a connect_a pre_drv_a pre_lna_a en_a] rx_logic_dac
.model rx_logic_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+                              t_rise=1n t_fall=1n

* Buffers restore the levels on VDDD and give each output a real drive
xbuf_en      en_a      VSSD VSSD VDDD VDDD en      sky130_fd_sc_hd__buf_2
xbuf_pre_lna pre_lna_a VSSD VSSD VDDD VDDD pre_lna sky130_fd_sc_hd__buf_2
xbuf_pre_drv pre_drv_a VSSD VSSD VDDD VDDD pre_drv sky130_fd_sc_hd__buf_2
xbuf_connect connect_a VSSD VSSD VDDD VDDD connect sky130_fd_sc_hd__buf_2
xbuf_ready   ready_a   VSSD VSSD VDDD VDDD READY   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire loads
* Buffer pin 1.7 fF and about 30 um of wire
cw_en_a      en_a      VSSD 5f
cw_pre_lna_a pre_lna_a VSSD 5f
cw_pre_drv_a pre_drv_a VSSD 5f
cw_connect_a connect_a VSSD 5f
cw_ready_a   ready_a   VSSD 5f

.ends rx_logic
