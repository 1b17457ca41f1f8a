* ============================================================================
* rx_switch.spice  row-bus gate, clamps, limiter and Rbus
* ============================================================================
.subckt rx_switch ROWBUS plate connect en vbus vplate VDDA VSSA

* ---------------------------------------------------------------- gate
* lvt NMOS alone: at vbus the PMOS of a full gate would be off at ss_cold, and
* it would add a release charge that no clamp cancels. At W = 10 the gate gave
* 2.9 nV/rtHz at the bus (ss_hot).
xs_gate plate connect ROWBUS VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- plate clamp
* Twice the gate's width at the same level: when connect rises, the charge
* that the clamp returns to the plate cancels what the gate draws from it.
xs_plate plate connect_b vplate VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- bus clamp
* Opens with en, so that only Rbus ties the bus to vbus while inp is released.
* The 20 kohm in series keeps the element's current out of vbus while asleep,
* because the plate hold is taken from vbus.
xr_clamp ROWBUS clamp VSSA sky130_fd_pr__res_high_po w=0.35 l=21
xs_bus clamp en_b vbus VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- bus restore
* Rbus 20 kohm to vbus: tau near 150 ns with the bus, element and plate
xrbus ROWBUS vbus VSSA sky130_fd_pr__res_high_po w=0.35 l=21

* ---------------------------------------------------------------- limiter
* Two lvt diodes in anti-parallel clip a strong echo 0.5 to 0.65 V either side
* of vbus, which keeps inp from turning its precharge switch on through Cin.
* Their current stays between the bus and vbus and nearly averages out, where a
* clamp to VDDA rectified the echo and shifted every reference. At rest Vds is
* zero. xs_up, which conducts above vbus, is twice as wide, because its source
* sits on vbus and body effect raises its threshold.
xs_down vbus vbus ROWBUS VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xs_up ROWBUS ROWBUS vbus VSSA sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- drivers
xi_conn connect_b connect VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xi_conp connect_b connect VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xi_enn en_b en VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi_enp en_b en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- wire loads
cw_plate     plate     VSSA 20f
cw_clamp     clamp     VSSA 5f
cw_connect_b connect_b VSSA 10f
cw_en_b      en_b      VSSA 5f
.ends rx_switch
