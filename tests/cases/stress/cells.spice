* cells.spice  the leaf cell of the stress case
.subckt top VDDA VSSA bus out en
xs VDDA VSSA bus mid en stage
xd mid VDDA sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
xm out mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
