* run.sp  a small channel for the stress figures
.include /opt/kit/models.spice
.include cells.spice

.subckt stage VDDA VSSA in out en
xn out en in VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29
xp out en_b in VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 $ inline comment
xr in VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=10 ; poly
cw out VSSA 10f
.ends stage

vdda VDDA 0 1.8
xdut VDDA 0 BUS OUT EN top
.control
save all
xcontrol a b c d e
.endc
.end
