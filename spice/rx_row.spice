* ============================================================================
* rx_row.spice  row receive channel, top level
* ============================================================================

* ---------------------------------------------------------------- analog channel
.subckt rx_analog VDDA VSSA ROWBUS OUT en pre_lna pre_drv connect
xsw   ROWBUS plate connect en vbus vplate VDDA VSSA rx_switch
xbias VDDA VSSA vbn vbp vmid vcmi vdrv vbus vplate bias_gen
xlna  VDDA VSSA inp fb lna_out en pre_lna vbn lna_core
xcaps plate inp fb lna_out drvin VSSA lna_caps
xpre  VDDA VSSA inp fb lna_out drvin vcmi vmid vdrv pre_lna pre_drv precharge
xdrv  VDDA VSSA drvin OUT OUT en vbn cable_driver

* routes between the cells; SPICE folds case, so the LNA output is lna_out
cw_plate plate VSSA 30f
cw_inp   inp   VSSA 20f
cw_fb    fb    VSSA 20f
cw_lna_out lna_out VSSA 40f
cw_drvin drvin VSSA 20f
cw_vbn   vbn   VSSA 50f
cw_vbus  vbus  VSSA 20f
cw_vplate vplate VSSA 20f
.ends rx_analog

* ---------------------------------------------------------------- macro
.subckt rx_row VDDA VSSA VDDD VSSD ROWBUS OUT CLK RST_N RX_EN READY
xlogic VDDD VSSD CLK RST_N RX_EN en pre_lna pre_drv connect READY rx_logic
xana   VDDA VSSA ROWBUS OUT en pre_lna pre_drv connect rx_analog

* control routes from the logic corner
cw_en      en      VSSA 40f
cw_pre_lna pre_lna VSSA 40f
cw_pre_drv pre_drv VSSA 40f
cw_connect connect VSSA 40f
.ends rx_row
