* ============================================================================
* cable_driver.spice   class-AB super source follower into 300 pF
* ============================================================================

.subckt cable_driver VDDA VSSA drvin OUT OUTS en vbn

* ---- wake control ----------------------------------------------------------
* rst is high for about 160 ns after en rises, then dd (run) takes over.
xi1p  enb  en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ en complement
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi1n  enb  en   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xrd   en   d    VSSA      sky130_fd_pr__res_high_po w=0.35 l=250     $ 250 k, sets the sampling window
xcd   d    VSSA           sky130_fd_pr__cap_mim_m3_1 w=22 l=22       $ 1.0 pF, bottom plate on VSSA
xdclr d    enb  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ clears d at once on sleep
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi2p  dl   d    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ minimum size for the slow ramp on d
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi2n  dl   d    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi4p  dd   dl   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ run
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi4n  dd   dl   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xnap1 rstb en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ rstb = not (en and dl)
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xnap2 rstb dl   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xnan1 rstb en   nr   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xnan2 nr   dl   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi3p  rst  rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ rst
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi3n  rst  rstb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* filter bypass, el high until 75 to 150 ns after rst
* Node a jumps by up to 1 V when the loop closes after rst, and through the
* Cgd of mb1 it would kick the filtered gate, which recovers in microseconds.
* The bypass is therefore held until the loop has settled.
xre   dd   e    VSSA      sky130_fd_pr__res_high_po w=0.35 l=320     $ 300 k
xce   e    VSSA           sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7   $ 0.5 pF, bottom plate on VSSA
xeclr e    enb  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ clears e at once on sleep
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi5p  el   e    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ minimum size for the slow ramp on e
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi5n  el   e    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xi6p  ee   el   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ el complement
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xi6n  ee   el   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* ---- bias from vbn ---------------------------------------------------------
* source bias bp, 40 uA
xcpb  nb   vbn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8     $ eight unit copies, slews bf in rst
+ ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
xswb  bp   en   nb   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1    $ en gate, drain side keeps the copy ratio
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmbd  bp   bp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1     $ four units of mb1, gm/ID 11
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=4
xpub  bp   en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1  $ holds mb1 off asleep
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* gate filter of mb1, corner near 60 kHz
xrf   bp   bf   VSSA      sky130_fd_pr__res_high_po w=0.35 l=1000    $ 0.93 M
xcf   bf   VDDA           sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF, bottom plate on VDDA
xbyn  bp   el   bf   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1    $ bypass, bp at 0.47 to 0.95 V
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xbyp  bp   ee   bf   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1    $ takes bf down from VDDA
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias bc, 20 uA
xcpc  nc   vbn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4       $ four unit copies
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xswc  bc   en   nc   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1    $ en gate
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmcb  bc1  bc1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2     $ mc replica at its quiescent density
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xrcb  bc1  bc   VSSA      sky130_fd_pr__res_high_po w=0.35 l=18      $ 18 k x 19 uA: node a 0.26 V under VDDA, room for xcpc at ss_cold
xccb  bc   VDDA           sky130_fd_pr__cap_mim_m3_1 w=22 l=22       $ 1.0 pF, bc pole near 6 MHz
xpuc  bc   en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1  $ holds mc off asleep
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* pull-up replica vp, 5 uA in xmpr
* xmpr runs at the drain voltage of mp, because short PMOS current rises
* steeply with drain voltage.
xcpp0 np   vbn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1       $ unit copy
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xcpp1 np   vbn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1       $ unit copy
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xswp  vpd  en   np   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1    $ en gate
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmpr  vpd  vp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 nf=1  $ sets mp to about 0.1 mA idle
+ ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 mult=1 m=1
xmpi  vp   bp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1     $ half unit, 5 uA through xrls
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
xrls  vp   vpd  VSSA      sky130_fd_pr__res_high_po w=0.35 l=22      $ 23 k x 5 uA, drain 0.12 V under gate, near OUT
xpuv  vp   en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1  $ holds vp and p at VDDA asleep
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* pull-down replica xq, 10 uA during rst only
xswq  nq   rstb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1    $ rst gate
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcpq  xq   bp   nq   VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1     $ unit of mb1, 10 uA
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xmxq  xq   xq   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 $ m2 density, so xq equals the idle x
+ ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0.5179 nrs=0.5179 sa=0 sb=0 sd=0 mult=1 m=1

* ---- follower loop ---------------------------------------------------------
xmb1  a    bf   VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2    $ 60 units, 0.52 mA, vdsat 0.15 V, shared drains
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=30
* xm1 is native, so that drvin can rest at VMID. An input NMOS of either kit
* threshold needs 0.52 to 0.72 V of Vgs at 0.4 mA and would leave OUT at 0.19 V
* at ss_cold. The native device sits in the substrate, and body effect costs
* 1.28 to 1.39 dB over the corners (ac bench, drvin to OUT).
xm1   a    drvin OUTS VSSA sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 $ 0.4 mA, Vgs near 0 V, 10 um fingers (the model's bin)
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmc   x    bc   a    VDDA sky130_fd_pr__pfet_01v8 w=44 l=0.3 nf=4    $ fold, 0.12 mA idle and up to 0.52 mA
+ ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.006591 nrs=0.006591 sa=0 sb=0 sd=0 mult=1 m=1
xrx   x    VSSA VSSA      sky130_fd_pr__res_high_po w=0.69 l=13      $ 6.7 k, x linear down to 0 V

* ---- output stage ----------------------------------------------------------
xm2   OUT  x    VSSA VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6   $ pull-down, 0.5 mA idle, 4.4 mA peak
+ ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 mult=1 m=1
xmp   OUT  p    VDDA VDDA sky130_fd_pr__pfet_01v8 w=132 l=0.18 nf=12 $ pull-up, 0.1 mA idle, L 0.18 for leakage asleep at ff_hot
+ ad=19.14 as=22.33 pd=135.48 ps=158.06 nrd=0.002197 nrs=0.002197 sa=0 sb=0 sd=0 mult=1 m=1
xcc   p    y              sky130_fd_pr__cap_mim_m3_1 w=24 l=24       $ 1.2 pF, couples x to p with k about 0.85; bottom plate on y, not on the held gate
* xrp keeps the gate load of mp off x above about 25 MHz, so the loop
* crosses on m2 alone. A larger xrp delays the pull-up and costs compression.
xrp   x    xr   VSSA      sky130_fd_pr__res_high_po w=0.35 l=50      $ 47 k

* cc is charged to vp - xq during rst and then joined to x through xrp, so p
* has no DC path while awake. A bench that takes an operating point with en
* high must feed p from vp through a bench-only 1 GH inductor (xdrv.vp to
* xdrv.p).
xtpn  p    dl   vp   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 $ p to vp asleep and in rst, lvt for 0.8 V at ss_cold
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtpp  p    dd   vp   VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtqn  y    rst  xq   VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 $ y to xq in rst
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xtqp  y    rstb xq   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xtxn  xr   dd   y    VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 $ y to xr in run, pole with cc above 1 GHz
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtxp  xr   dl   y    VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsy   y    en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1  $ y at VDDA asleep, same as p
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* ---- sleep keeper ----------------------------------------------------------
* Asleep, xk follows drvin, which is held at vdrv, and holds OUT 0.16 to
* 0.27 V above its awake level at the sink's current. OUT is kept above that
* level on purpose: at a wake-up m2 pulls it down within the sampling window,
* while from below the pull-up has only its idle current and would slew OUT
* across the releases of pre_lna and pre_drv. The keeper also charges OUT
* after power-up, where it would otherwise float near 0 V for milliseconds.
xks   kd   en   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1    $ on asleep only
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xk    kd   drvin OUT VSSA sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 nf=1 $ xm1's device at 1/40 of its width
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xksink OUT vbn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1  $ 0.13 to 0.27 uA, counted in standby
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* ---- line termination ------------------------------------------------------
* Above 1 GHz the follower's output impedance turns negative, so the returns
* of a cable line would grow. 74 ohm through 10 pF to VSSA keeps its real part
* at 2.5 ohm or more at every frequency and corner (stab bench), and draws 3%
* of the 300 pF current at 7.5 MHz.
xrs   OUT  sn   VSSA      sky130_fd_pr__res_high_po w=5.73 l=1.3 m=2 $ 74 ohm, near the cable's 50 to 75 ohm
xcs   sn   VSSA           sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=5 $ 10 pF, resistive above 220 MHz

* ---- wire loads ------------------------------------------------------------
cw_a    a    VSSA 30f
cw_x    x    VSSA 15f
cw_xr   xr   VSSA 5f
cw_y    y    VSSA 5f
cbot_y  y    VSSA 24f   $ bottom plate of xcc, 2%
cw_p    p    VSSA 10f
cw_vp   vp   VSSA 10f
cw_vpd  vpd  VSSA 5f
cw_bp   bp   VSSA 10f
cw_bf   bf   VSSA 25f
cw_bc   bc   VSSA 10f
cw_bc1  bc1  VSSA 5f
cw_nb   nb   VSSA 5f
cw_nc   nc   VSSA 5f
cw_np   np   VSSA 5f
cw_nq   nq   VSSA 5f
cw_xq   xq   VSSA 5f
cw_enb  enb  VSSA 10f
cw_d    d    VSSA 5f
cw_dl   dl   VSSA 5f
cw_dd   dd   VSSA 5f
cw_e    e    VSSA 5f
cw_el   el   VSSA 5f
cw_ee   ee   VSSA 5f
cw_rstb rstb VSSA 5f
cw_rst  rst  VSSA 5f
cw_nr   nr   VSSA 2f
cw_sn   sn   VSSA 10f
cw_kd   kd   VSSA 5f
cbp_cc  p    VSSA 24f

.ends cable_driver
