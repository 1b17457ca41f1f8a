* stab.sp  loop gains of the LNA and the follower by Tian's probe
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/benches/element.inc
.include $ROOT/benches/cable.inc

* ---------------------------------------------------------------- supply and controls
vdda VDDA 0 {vdd}
ven  en      0 {vdd}
vpl  pre_lna 0 0
vpd  pre_drv 0 0
vcon connect 0 {vdd}

* ---------------------------------------------------------------- element and bus
vsrc src 0 dc 0
xel  ROWBUS src pzt_element
cbus ROWBUS 0 4.5p

* ---------------------------------------------------------------- channel, loops opened
* The cells are wired as in rx_analog, with each loop cut at one wire:
* the LNA between the feedback divider (fbn) and the inverting gate (fbc),
* the follower between the output (OUT) and its input device's source (outs).
xsw   ROWBUS plate connect en vbus vplate VDDA 0 rx_switch
xbias VDDA 0 vbn vbp vmid vcmi vdrv vbus vplate bias_gen
xlna  VDDA 0 inp fbc lna_out en pre_lna vbn lna_core
xcaps plate inp fbn lna_out drvin 0 lna_caps
xpre  VDDA 0 inp fbn lna_out drvin vcmi vmid vdrv pre_lna pre_drv precharge
xdrv  VDDA 0 drvin OUT outs en vbn cable_driver
cload OUT 0 300p

* routes between the cells, as in rx_analog
cw_plate   plate   0 30f
cw_inp     inp     0 20f
cw_fb      fbn     0 20f
cw_lna_out lna_out 0 40f
cw_drvin   drvin   0 20f
cw_vbn     vbn     0 50f
cw_vbus    vbus    0 20f
cw_vplate  vplate  0 20f

* ---------------------------------------------------------------- cable as a line
* 300 pF in total, far end open, joined to OUT in place of cload by its own
* run. The lossy lines are a thin probe coax, a 42 AWG centre (64 um) with its
* braid: R' is 6 ohm/m at DC and grows with skin effect to 16 ohm/m at 100 MHz
* and 45 ohm/m at 1 GHz, L' is the external inductance (the centre adds 60 nH/m
* at low frequency), and G' is left out, as a fluoropolymer's loss is far below
* the conductor's.
*                  R' (DC)   L'       C'        length   R (DC)   L         C
* 50 ohm lossy     6 ohm/m   250 nH   100 pF    3.0 m    18 ohm   0.750 uH  300 pF
* 75 ohm lossy     6 ohm/m   375 nH   66.7 pF   4.5 m    27 ohm   1.688 uH  300 pF
rj50  OUT j50  1e12
xc50  j50  cable_lossy    r=18 l=0.75u   c=300p
rj75  OUT j75  1e12
xc75  j75  cable_lossy    r=27 l=1.6875u c=300p

* probes: source from the loop's output side to its input side, current into the input side
vlna fbc fbn dc 0 ac 0
ilna 0 fbc dc 0 ac 0
vdrp outs OUT dc 0 ac 0
idrp 0 outs dc 0 ac 0
* the follower's output impedance, loop closed, OUT unloaded
izout 0 OUT dc 0 ac 0

* ---------------------------------------------------------------- DC feeds
* bench only, open above about 100 Hz
linp inp   vcmi   1g
ldrv drvin vdrv   1g
lfb  lna_out fbfeed 1g
efb  fbfeed fbn vmid vcmi 1
* the pull-up gate of the follower, held by a switch after its wake-up sample
lfeedp xdrv.vp xdrv.p 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT fbc outs vlna#branch vdrp#branch

* eight sweeps: each loop by voltage and by current injection, from 10 kHz
* (the figures of record) and from 1 Hz (where the DC feeds resonate)
foreach low 1 2
  foreach run 1 2 3 4
    alter @vlna[acmag] = 0
    alter @ilna[acmag] = 0
    alter @vdrp[acmag] = 0
    alter @idrp[acmag] = 0
    if $run = 1
      alter @vlna[acmag] = 1
    end
    if $run = 2
      alter @ilna[acmag] = 1
    end
    if $run = 3
      alter @vdrp[acmag] = 1
    end
    if $run = 4
      alter @idrp[acmag] = 1
    end
    if $low = 1
      ac dec 40 10k 3g
    else
      ac dec 40 1 3g
    end
    if $run < 3
      let vr = real(v(fbc))
      let vi = imag(v(fbc))
      let ir = real(i(vlna))
      let ii = imag(i(vlna))
      set loop = lna
    else
      let vr = real(v(outs))
      let vi = imag(v(outs))
      let ir = real(i(vdrp))
      let ii = imag(i(vdrp))
      set loop = driver
    end
    set kind = v
    if $run = 2
      set kind = i
    end
    if $run = 4
      set kind = i
    end
    set file = stab_{$loop}_{$kind}.dat
    if $low = 2
      set file = stab_{$loop}_from_1hz_{$kind}.dat
    end
    wrdata $file vr vi ir ii
  end
end

* the follower into each line in turn: up to 10 MHz by decade, then in 3 MHz
* steps, a seventh of the 22 to 33 MHz spacing of the line's resonances
alter cload = 1e-18
foreach line 50 75
  alter rj{$line} = 1e-3
  foreach run 3 4
    alter @vdrp[acmag] = 0
    alter @idrp[acmag] = 0
    set kind = v
    if $run = 3
      alter @vdrp[acmag] = 1
    else
      alter @idrp[acmag] = 1
      set kind = i
    end
    ac dec 20 10k 10meg
    let vr = real(v(outs))
    let vi = imag(v(outs))
    let ir = real(i(vdrp))
    let ii = imag(i(vdrp))
    wrdata stab_line{$line}_low_{$kind}.dat vr vi ir ii
    ac lin 1330 13meg 4g
    let vr = real(v(outs))
    let vi = imag(v(outs))
    let ir = real(i(vdrp))
    let ii = imag(i(vdrp))
    wrdata stab_line{$line}_high_{$kind}.dat vr vi ir ii
  end
  alter rj{$line} = 1e12
end

* output impedance with no load: a real part below zero anywhere would let a
* cable's returns grow
alter @vdrp[acmag] = 0
alter @idrp[acmag] = 0
alter @izout[acmag] = 1
ac dec 40 10k 10g
let zr = real(v(OUT))
let zi = imag(v(OUT))
wrdata stab_zout.dat zr zi
.endc
.end
