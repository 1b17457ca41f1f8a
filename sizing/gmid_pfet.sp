* gmid_pfet.sp  pfet_01v8 gm/ID sweep against L and Vgs
* ============================================================================
.include corner.inc

vds d 0 dc -0.9
vgs g 0 dc -0.9
xm d g 0 0 sky130_fd_pr__pfet_01v8 w=10 l=lsweep nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.param lsweep=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach len 0.15 0.18 0.25 0.3 0.5 1 2 4
  alterparam lsweep=$len
  reset
  save all @m.xm.msky130_fd_pr__pfet_01v8[gm] @m.xm.msky130_fd_pr__pfet_01v8[gds] @m.xm.msky130_fd_pr__pfet_01v8[cgg] @m.xm.msky130_fd_pr__pfet_01v8[vdsat] @m.xm.msky130_fd_pr__pfet_01v8[vth]
  dc vgs -0.1 -1.8 -0.01
  let id = i(vds)
  let gm = @m.xm.msky130_fd_pr__pfet_01v8[gm]
  let gds = @m.xm.msky130_fd_pr__pfet_01v8[gds]
  let cgg = @m.xm.msky130_fd_pr__pfet_01v8[cgg]
  let vdsat = @m.xm.msky130_fd_pr__pfet_01v8[vdsat]
  let vth = @m.xm.msky130_fd_pr__pfet_01v8[vth]
  set table = pfet_l{$len}.dat
  wrdata $table id gm gds cgg vdsat vth
end
.endc
.end
