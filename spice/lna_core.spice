* ============================================================================
* lna_core.spice  PMOS-input folded-cascode LNA core
* ============================================================================
.subckt lna_core VDDA VSSA inp fb out en pre_lna vbn

* ---------------------------------------------------------------- input pair
* gm/ID 14, L 0.25: 0.35 mA each, 4.9 mS, 2.8 nV/rtHz pair thermal at 85 C.
* L 0.15 has an intrinsic gain of 8 and left the loop gain at 40 dB.
* Bodies on the tail well, so Vsg stays near 1.0 V at ss_cold.
* non-inverting input
xm1 fold_l inp tail tail sky130_fd_pr__pfet_01v8 w=376 l=0.25 nf=16
+ ad=54.52 as=61.33 pd=380.6 ps=428.2 nrd=0.0007713 nrs=0.0007713 sa=0 sb=0 sd=0 mult=1 m=1
* inverting input, from the feedback divider
xm2 fold_r fb tail tail sky130_fd_pr__pfet_01v8 w=376 l=0.25 nf=16
+ ad=54.52 as=61.33 pd=380.6 ps=428.2 nrd=0.0007713 nrs=0.0007713 sa=0 sb=0 sd=0 mult=1 m=1
* tail 0.70 mA planned (0.75 at tt), gm/ID 10 at L 0.5: vdsat 0.15 V in 0.35 V
* of Vsd at ss_cold; 24 units of the diode, not 20, because its Vsd is 0.4 V lower
xmtail tail vg_tail VDDA VDDA sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=16
+ ad=55.68 as=62.64 pd=388.6 ps=437.2 nrd=0.0007552 nrs=0.0007552 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- folding sinks
* Sinks are 0.45 mA each at L 2 um, where flicker noise is 1 nV/rtHz at 7.5 MHz.
* gm/ID 7, not 10: their thermal noise was the largest share, and the lower
* gm costs only 60 mV more of folding-node level.
* sink, diode side through m5
xm3 fold_l mir VSSA VSSA sky130_fd_pr__nfet_01v8 w=96 l=2 nf=4
+ ad=13.92 as=20.88 pd=97.16 ps=145.7 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 mult=1 m=1
* sink, output side
xm4 fold_r mir VSSA VSSA sky130_fd_pr__nfet_01v8 w=96 l=2 nf=4
+ ad=13.92 as=20.88 pd=97.16 ps=145.7 nrd=0.003021 nrs=0.003021 sa=0 sb=0 sd=0 mult=1 m=1
* cascode, diode side: 0.10 mA, gm/ID 17 for a low vdsat, L 0.5 for an intrinsic gain of 120
xm5 mir vcn fold_l VSSA sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=2
+ ad=6.96 as=13.92 pd=48.58 ps=97.16 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 mult=1 m=1
* cascode, output side: off until pre_lna falls
xm6 out vcn_r fold_r VSSA sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=2
+ ad=6.96 as=13.92 pd=48.58 ps=97.16 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- top sources
* source, diode side: 0.10 mA, gm/ID 10, on with en; ratio 3.25 of the diode for its lower Vsd
xm7 src_l vg_tail VDDA VDDA sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=2
+ ad=7.54 as=15.08 pd=52.58 ps=105.2 nrd=0.005577 nrs=0.005577 sa=0 sb=0 sd=0 mult=1 m=1
* source, output side: 0.10 mA; shares its gate with m7, so their noise cancels
xm8 src_r vg_tail VDDA VDDA sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=2
+ ad=7.54 as=15.08 pd=52.58 ps=105.2 nrd=0.005577 nrs=0.005577 sa=0 sb=0 sd=0 mult=1 m=1
* cascode, gm/ID 14, L 0.5, body on its source: vcp stays above 0.25 V at
* ss_cold for the vcp sink, and out reaches 1.18 V
xm9 mir vcp src_l src_l sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8
+ ad=23.2 as=29 pd=162.3 ps=202.9 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 mult=1 m=1
* cascode, output side: off until pre_lna falls
xm10 out vcp_r src_r src_r sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8
+ ad=23.2 as=29 pd=162.3 ps=202.9 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- local bias
* Everything below runs from vbn only while en is high. The series switch sits
* in the drain so that vbn never sees a switched gate.
* seven vbn units: 35 uA into the tail diode
xmref ref_t vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7
+ ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.02071 nrs=0.02071 sa=0 sb=0 sd=0 mult=1 m=1
* bias enable
xs_en1 vg_tail en ref_t VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* tail diode: 1/20 of the tail at the same density
xmdt vg_tail vg_tail VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
* holds the tail and both top sources off while asleep
xs_up vg_tail en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* 10 uA into the NMOS cascode reference
xmcn_i vcn vg_tail VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.6 l=0.5 nf=1
+ ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.06304 nrs=0.06304 sa=0 sb=0 sd=0 mult=1 m=1
* replica of m6 at its density: vcn = I*R + Vgs(m6)
xmcn vcn vcn cn_r VSSA sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 nf=1
+ ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.06042 nrs=0.06042 sa=0 sb=0 sd=0 mult=1 m=1
* 27 kohm: the folding nodes keep 60 mV over the sinks' vdsat at ss_cold, where
* the bias current is 23% low
xrcn cn_r VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=28
* two vbn units: 10 uA through the PMOS cascode reference
xmcp_i ref_p vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* bias enable
xs_en2 vcp en ref_p VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* replica of m10 at its density, body on source as m10
xmcp vcp vcp cp_r cp_r sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 mult=1 m=1
* 23 kohm: splits the room above 1.18 V evenly between m8 and m10
xrcp VDDA cp_r VSSA sky130_fd_pr__res_high_po w=0.35 l=23.7

* ---------------------------------------------------------------- output branch gate
* While pre_lna is high the output branch is off, so the out precharge switch
* never carries DC current. The cascode gates are switched, not m8's, because
* a switch's noise on a cascode gate barely reaches the output.
xi_pren pre_b pre_lna VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xi_prep pre_b pre_lna VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs_cpn vcp_r pre_b vcp VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs_cpp vcp_r pre_lna vcp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs_cpu vcp_r pre_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs_cnn vcn_r pre_b vcn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs_cnp vcn_r pre_lna vcn VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs_cnd vcn_r pre_lna VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.ends lna_core
