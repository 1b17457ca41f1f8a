* ============================================================================
* bias_gen.spice   beta-multiplier bias, start-up and level divider
* ============================================================================

.subckt bias_gen VDDA VSSA vbn vbp vmid vcmi vdrv vbus vplate

* ---------------------------------------------------------------- beta multiplier
* nfet side
xm1  vbn    vbn  VSSA   VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; unit reference diode, copied by consumers
xm2a vbp    vbn  src    VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; K = 4 as separate units, gm/ID near 18
xm2b vbp    vbn  src    VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; K unit
xm2c vbp    vbn  src    VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; K unit
xm2d vbp    vbn  src    VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; K unit
xrs  src    VSSA VSSA        sky130_fd_pr__res_high_po w=1.41 l=62                                                                                          ; sets IREF 5 uA at tt

* pfet side
xm3  vbp    vbp  VDDA   VDDA sky130_fd_pr__pfet_01v8   w=4    l=1  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 ; unit reference diode, copied by consumers
xm4  vbn    vbp  VDDA   VDDA sky130_fd_pr__pfet_01v8   w=4    l=1  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1 ; 1:1 copy of xm3 into the vbn diode

* ---------------------------------------------------------------- start-up
* kick stays high until the vbn copy xm6 outsinks the pull-up, at 0.3 to 1 uA
* of IREF. The pull-up is three L = 6 devices in series because the pfet bin
* for W = 0.42, L = 8 to 20 um fails its parameter check at ss and 85 C.
xm5a stack1 VSSA VDDA   VDDA sky130_fd_pr__pfet_01v8   w=0.42 l=6  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; pull-up of 0.3 to 1 uA
xm5b stack2 VSSA stack1 VDDA sky130_fd_pr__pfet_01v8   w=0.42 l=6  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; pull-up stack
xm5c kick   VSSA stack2 VDDA sky130_fd_pr__pfet_01v8   w=0.42 l=6  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; pull-up stack
xm6  kick   vbn  VSSA   VSSA sky130_fd_pr__nfet_01v8   w=2    l=1  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0 mult=1 m=1 ; unit copy, outsinks the pull-up 6x or more once running
xm7  vbp    kick VSSA   VSSA sky130_fd_pr__nfet_01v8   w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1 ; tens of uA from vbp while kick is high

* ---------------------------------------------------------------- level divider
* Twelve 5 kohm segments, 30 uA at tt. The held nodes return up to 3 pC to
* their taps when the precharge first closes, and a tap of 8 to 15 kohm
* settles from that within a microsecond.
xr1   tap1  VSSA  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; 5 kohm, w = 1.41 for tap matching
xr2   vcmi  tap1  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr3   tap3  vcmi  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr4   tap4  tap3  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr5   tap5  tap4  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
* vbus at 23/48 of VDDA, three quarters up the sixth segment: a 1.4 Vpp echo
* then keeps the bus 50 mV above VSSA at ss_cold
xr6a  vbus  tap5  VSSA    sky130_fd_pr__res_high_po w=1.41 l=15.42 ; three quarters of a segment
xr6b  vmid  vbus  VSSA    sky130_fd_pr__res_high_po w=1.41 l=4.32  ; a quarter
xr7   tap7  vmid  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr8   tap8  tap7  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr9   tap9  tap8  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr10  tap10 tap9  VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr11  tap11 tap10 VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment
xr12  VDDA  tap11 VSSA    sky130_fd_pr__res_high_po w=1.41 l=21   ; equal segment

* ---------------------------------------------------------------- driver level
* The tap on this line sets VDRV. 2 kohm keeps it a separate node from the string.
xrdrv vmid  vdrv  VSSA    sky130_fd_pr__res_high_po w=0.69 l=3.2 ; 2 kohm

* ---------------------------------------------------------------- plate hold
* vbus carries the bus current through Rbus, so the plate is held from a branch
* of its own: 10 kohm and 10 pF pass 1/2.6 of the vbus ripple at 7.5 MHz, which
* 40 pF on vbus keeps small. 21 kohm left the plate behind vbus after a strong
* echo: tone offset 8.8 mV at ss_cold, against 7.1 mV (wake bench, core extracted).
xrplate vbus vplate VSSA  sky130_fd_pr__res_high_po w=0.35 l=9.3 ; 10 kohm

* ---------------------------------------------------------------- decoupling
* Top plates face the reference nodes, so the bottom-plate parasitic of the
* caps to VSSA is shorted and only the vbp cap keeps one.
xcbn    vbn    VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5 ; 10 pF: vbn noise reaches the follower 1:1
xcbp    vbp    VDDA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1 ; 2 pF, follows VDDA during a ramp
xccmi   vcmi   VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1 ; 2 pF, small against inp and fb
xcmid   vmid   VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5 ; 10 pF
xcdrv   vdrv   VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5 ; 10 pF
* The LNA's tail couples about 0.4 pC into vcmi at step 1, and part of it reaches
* vbus along the string, the bus level after it. 40 pF keeps that step small:
* quiet settling at tt was 506, 419 and 362 ns with 10, 20 and 40 pF (wake
* bench, core extracted).
xcbus   vbus   VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=20 ; 40 pF
xcplate vplate VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5 ; 10 pF
cbot_vbp VDDA VSSA 40f ; bottom plate of xcbp, 2%

* ---------------------------------------------------------------- wire loads
cw_vbn    vbn    VSSA 25f
cw_vbp    vbp    VSSA 20f
cw_src    src    VSSA 5f
cw_kick   kick   VSSA 5f
cw_stack1 stack1 VSSA 2f
cw_stack2 stack2 VSSA 2f
cw_vcmi   vcmi   VSSA 15f
cw_vmid   vmid   VSSA 15f
cw_vdrv   vdrv   VSSA 15f
cw_vbus   vbus   VSSA 15f
cw_vplate vplate VSSA 15f
cw_tap1   tap1   VSSA 5f
cw_tap3   tap3   VSSA 5f
cw_tap4   tap4   VSSA 5f
cw_tap5   tap5   VSSA 5f
cw_tap7   tap7   VSSA 5f
cw_tap8   tap8   VSSA 5f
cw_tap9   tap9   VSSA 5f
cw_tap10  tap10  VSSA 5f
cw_tap11  tap11  VSSA 5f

.ends bias_gen
