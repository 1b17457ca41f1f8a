* ============================================================================
* precharge.spice  reset switches of the held nodes
* ============================================================================
.subckt precharge VDDA VSSA inp fb out drvin vcmi vmid vdrv pre_lna pre_drv

* ---------------------------------------------------------------- input pair nodes
* inp and fb share one size, so their release charges cancel at the pair
xs_inp inp pre_lna vcmi VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs_fb fb pre_lna vcmi VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- LNA output
* lvt NMOS, because vmid leaves a regular NMOS only 0.8 V of Vgs at ss_cold
xs_outn out pre_lna vmid VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs_outp out pre_lna_b vmid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- driver input
* drvin rests at VMID and takes the same pair as the LNA output, lvt for the
* same reason. Under a strong echo it follows the LNA output from rail to rail
* (0.06 to 1.96 V at ff_cold, echo bench, core extracted), so neither switch
* sees more than VDDA.
xs_drvn drvin pre_drv vdrv VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs_drvp drvin pre_drv_b vdrv VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- drivers
xi_lnan pre_lna_b pre_lna VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi_lnap pre_lna_b pre_lna VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi_drvn pre_drv_b pre_drv VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi_drvp pre_drv_b pre_drv VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1

.ends precharge
