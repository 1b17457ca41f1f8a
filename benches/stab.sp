* stab.sp  loop gains of the LNA and the follower by Tian's probe
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/benches/element.inc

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

* probes: source from the loop's output side to its input side, current into the input side
vlna fbc fbn dc 0 ac 0
ilna 0 fbc dc 0 ac 0
vdrp outs OUT dc 0 ac 0
idrp 0 outs dc 0 ac 0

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
save fbc outs vlna#branch vdrp#branch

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
.endc
.end
