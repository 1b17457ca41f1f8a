* ============================================================================
* rx_switch.spice  row-bus transmission gate, clamps and Rbus
* ============================================================================
.subckt rx_switch ROWBUS plate connect VDDA VSSA

* ---------------------------------------------------------------- transmission gate
* 30 ohm at 0 V and ss_cold, 0.7 nV/rtHz
xs_tgn plate connect ROWBUS VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xs_tgp plate connect_b ROWBUS VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- clamps
* Kept small: below 0 V an off clamp conducts and rectifies a strong echo.
xs_bus ROWBUS connect_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xs_plate plate connect_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- bus restore
* Rbus 20 kohm: tau near 200 ns with the bus, element and Cin, 1.5 nV/rtHz
xrbus ROWBUS VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=21

* ---------------------------------------------------------------- driver
xi_conn connect_b connect VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xi_conp connect_b connect VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- wire loads
cw_plate     plate     VSSA 20f
cw_connect_b connect_b VSSA 10f
.ends rx_switch
