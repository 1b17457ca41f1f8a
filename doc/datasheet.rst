=====================================
rx_row row receive channel datasheet
=====================================

rx_row is a SKY130 hard macro that receives one row of a 7.5 MHz PZT matrix in
a 3-D carotid ultrasound probe. It amplifies the echo on the row bus by
17.2 dB and drives 300 pF of cable. Between receive phases it sleeps at
40.1 uA of analog supply current. After the least sleep (1 us), its output
is settled within 0.54 us of RX_EN at every corner. After a long sleep it
settles later. READY rises at 0.6 us.

While the channel sleeps, reset switches hold every node that the signal
crosses on a capacitor at its operating level, and none of them carries DC
current. A wake-up therefore only switches branch currents on and releases
the held nodes in a fixed order, with the plate still clamped, so that no
switch samples a signal and nothing recharges through a long time constant
after READY.

Unless a table says otherwise, every figure here comes from one run: the whole
sign-off of ``signoff/rx_row.toml`` in ``.ci/run`` on a clean clone of commit
331a6c5, with lna_core, lna_caps and precharge extracted from their layout
(capacitance only), and the input switch, the bias generator, the cable
driver and the routes between the cells simulated as schematic with junction
areas and estimated wire loads. Such a figure is marked *extracted core*
below. Figures marked *model* come from the behavioural model fitted in that
run, *Icarus* from the sequencer's testbench and *routed* from the sequencer
after the stock OpenROAD flow. Bias start-up runs bias_gen alone and is
marked *schematic*. The curves of section 6 were drawn from the same run.

1 Block diagram
===============

The channel has five analog cells and a sequencer.

::

           rx_switch             lna_core + lna_caps                cable_driver
         +-----------+ plate Cin +-------------------+ lna_out Ccd +--------------+
  ROWBUS-+ gate,     +----||-----+ inp  folded       +---+---||----+ class-AB SSF +-- OUT
         | clamps,   |           | fb   cascode      |   |   drvin | native input,|   300 pF
         | limiter,  |       +---+      (PMOS in)    |   |         | 74 ohm+10 pF |   or a line
         | Rbus      |       |   +-------------------+   |         +--------------+
         +-----------+       +---||---+------||----------+
                                 Cg   fb     Cf
    bias_gen (always on): beta multiplier, start-up, vbn, vbp, vmid, vcmi,
                          vdrv (at VMID), vbus (23/48 of VDDA), vplate
    precharge: inp, fb to vcmi and lna_out to vmid while pre_lna
               drvin to vdrv while pre_drv
    rx_switch: bus to vbus while en is low, plate to vplate until connect
    cable_driver: a keeper holds OUT above its awake level while en is low
    rx_sequencer (50 MHz, kit buffers on VDDD): en, pre_lna, pre_drv, connect, READY

2 Ports
=======

The macro has the following ports. Both supplies run from 1.62 to 1.98 V;
the noise figures hold with VDDD at VDDA.

====== ========= ===============================================================
Port   Direction Description
====== ========= ===============================================================
VDDA   supply    analog supply
VSSA   ground    analog ground
VDDD   supply    sequencer and its output buffers
VSSD   ground    digital ground
ROWBUS input     row receive bus, one element on 4.5 pF
OUT    output    cable output, 300 pF
CLK    input     50 MHz sequencer clock
RST_N  input     asynchronous reset, active low, which forces sleep at once
RX_EN  input     receive enable, a level, asynchronous to CLK
READY  output    high 30 cycles (580 to 600 ns) after RX_EN. After the least sleep OUT is then within 10 mV of its settled level; after a long sleep it can still be more than 10 mV off.
====== ========= ===============================================================

3 Application conditions
========================

The channel is specified and simulated under the conditions listed in the
following table.

====================== ==========================================================
Condition              Value
====================== ==========================================================
Element                Butterworth-Van Dyke: C0 1.2 pF, Rm 6.8 kohm, Lm 317 uH,
                       Cm 1.42 pF (series resonance 7.5 MHz, about 45% bandwidth)
Row bus                4.5 pF, one element selected
Cable                  300 pF at OUT
VDDA, VDDD             1.62 to 1.98 V each; the noise figures hold with VDDD at
                       VDDA
Temperature            0 to 85 C
Clock                  50 MHz on CLK
RX_EN low time         at least 1.0 us (50 cycles) for a wake-up on its rising edge
Power-up               the first rising RX_EN at least 10 us after both supplies
                       reach 1.62 V (a 10 us ramp from 0 V, RST_N low through it)
Transmit               an off-chip T/R switch keeps the bus within the rails
====================== ==========================================================

4 Operation
===========

4.1 Sleep
---------

While RX_EN is low the channel is asleep. The bias generator runs, the LNA
and the follower carry no current, and the reset switches hold inp and fb at
vcmi, the LNA output at vmid (VDDA/2) and the follower's input at vdrv, which
is also VDDA/2. The bus rests at vbus, 23/48 of VDDA, through Rbus and a
clamp, and the input plate is clamped to vplate, a branch of the same tap
with its own 10 kohm and 10 pF, so that the element's current on the bus
does not flow through the plate's hold. At vbus a
1 Vpp echo stays within the rails, and two lvt diodes in anti-parallel
between the bus and vbus clip a stronger one about 0.6 V either side of vbus
without rectifying it. drvin rests at VDDA/2, so it stays within the rails
for any swing of the LNA output.

The follower is off, and a copy of its input device at 1/40 of its width,
switched to VDDA, holds OUT 0.16 to 0.27 V above its awake level at a
current of 0.13 to 0.27 uA. At a wake-up the follower's pull-down brings OUT
to its level within 250 ns of RX_EN, before the first held node is released
at 300 ns. A start from below would leave the slew to the weak pull-up and
carry it across the releases. The keeper also charges the cable after
power-up.

4.2 Wake-up
-----------

RX_EN passes two synchroniser stages and the state register, and the wake-up
then runs in counted cycles of 20 ns. The steps are listed in the following
table. The times are those of an RX_EN that rises just after a clock edge,
and an RX_EN that rises just before one gains up to one cycle.

====== ===== ============ ========================================================
Step   Edge  Time (ns)    Action
====== ===== ============ ========================================================
1      3     60           en: LNA tail, sinks and mirror branch, and the follower on; bus clamp opens
2      15    300          pre_lna falls: inp, fb and the LNA output released, output branch on
3      18    360          pre_drv falls: the follower's input released
4      20    400          connect: plate clamp opens, gate closed
5      30    600          READY
====== ===== ============ ========================================================

The timing diagram of a wake-up is shown below, not to scale.

::

  time (ns)    0     60                      300   360 400           600
               |     |                       |     |   |             |
  RX_EN      __/------------------------------------------------------------
  en         ________/------------------------------------------------------
  pre_lna    --------------------------------\______________________________
  pre_drv    --------------------------------------\________________________
  connect    __________________________________________/--------------------
  READY      ________________________________________________________/------

A falling RX_EN returns the channel to sleep on the third clock edge after it
(40 to 60 ns), and a falling RST_N at once. The precharge is then held for 50
cycles before a new wake-up can start. RX_EN is read as a level, so a rise
during the hold starts the wake-up when the hold ends. After a reset, the
hold counts from the second clock edge after RST_N rises.

5 Electrical characteristics
============================

The characteristics are listed in the following table at the typical corner
(tt: 1.80 V, 27 C) and at the worst of the five corners (tt, slow and fast
process at 1.62 and 1.98 V, each at 0 and 85 C), against the limit of the
specification. Noise is taken at 85 C, with VDDD equal to VDDA. The input
gate is driven from VDDD, so a VDDD below VDDA raises the noise, and with
VDDD at 1.62 V and VDDA at 1.98 V it exceeds the specification's 9 nV/rtHz
at the slow corner.

============================================== ================= ===================== ================= ==============
Parameter                                      tt                Worst (corner)        Limit             Source
============================================== ================= ===================== ================= ==============
Gain at 7.5 MHz, bus to OUT                    17.21 dB          17.12 dB (ss_hot)     16 to 20 dB       extracted core
-3 dB bandwidth                                63.3 MHz          49.0 MHz (ss_cold)    at least 12 MHz   extracted core
Input noise at 7.5 MHz, 85 C                   6.35 nV/rtHz      6.94 nV/rtHz (ss_hot) at most 9 nV/rtHz extracted core
Wake-up settling, quiet, after the least sleep 331 ns            356 ns (ss_cold)      at most 1000 ns   extracted core
Wake-up settling, tone before RX_EN            525 ns            533 ns (ss_hot)       at most 1000 ns   extracted core
Wake-up settling, 20 mismatch samples          319 to 533 ns     533 ns                at most 1000 ns   extracted core
Gain error 1 us after RX_EN                    0.005 dB          0.005 dB (tt)         at most 0.5 dB    extracted core
Gain error, 20 mismatch samples                0.000 to 0.007 dB 0.007 dB              at most 0.5 dB    extracted core
Input 1 dB compression at 7.5 MHz              185 mVpp          146 mVpp (ss_hot)     at least 60 mVpp  extracted core
Active power                                   3.23 mW           (tt only)             at most 4.5 mW    extracted core
Standby current of VDDA                        40.1 uA           (tt only)             at most 50 uA     extracted core
LNA phase margin                               68.6 deg          67.2 deg (ff_hot)     at least 45 deg   extracted core
Follower phase margin                          74.5 deg          72.6 deg (ff_cold)    at least 45 deg   extracted core
Bias start-up after a 1 us supply ramp         0.98 us           2.49 us (ss_hot)      at most 10 us     schematic
Echo gain, whole channel and sequencer         17.29 dB          17.20 dB (ff_hot)     16 to 20 dB       extracted core
Model against transistors on wake-up           20.3 ns           41.3 ns (ss_cold)     at most 100 ns    model
Sequencer bench failures                       0                 (no corner)           0                 Icarus
Unknown outputs after reset                    0                 (no corner)           0                 Icarus
Routing and antenna violations                 0                 (no corner)           0                 routed
Setup slack, 5% derate                         1.38 ns           1.38 ns (slow)        at least 0 ns     routed
Hold slack, 5% derate                          0.097 ns          0.097 ns (fast)       at least 0 ns     routed
============================================== ================= ===================== ================= ==============

The stretch aims are a bandwidth of 16 MHz, which holds (49.0 MHz at
ss_cold), and a wake-up within 500 ns, which holds for the quiet wake-up
after the least sleep at every corner (313 to 356 ns) and is missed after a
long sleep and with a tone before RX_EN. The project adds rows of its own,
listed in the following table.

======================================================= ============== =========================== =============== ==============
Parameter                                               tt             Worst (corner)              Limit           Source
======================================================= ============== =========================== =============== ==============
Output shift after a 1.4 Vpp echo                       -2.7 mV        -3.4 mV (ff_hot)            within 10 mV    extracted core
Gain of a 60 mVpp echo 2 us after it                    17.30 dB       17.19 dB (ff_hot)           16 to 20 dB     extracted core
Echo gain, VDDD 1.62 V and VDDA 1.98 V                  (ff only)      17.20 dB (ff_hot)           16 to 20 dB     extracted core
Echo gain, VDDD 1.98 V and VDDA 1.62 V                  (ss only)      17.24 dB (ss_hot)           16 to 20 dB     extracted core
Largest terminal voltage, signal path                   1.80 V         1.9802 V (ff_cold)          at most 1.98 V  extracted core
Largest forward junction bias there                     293 mV         455 mV (ff_hot)             at most 300 mV  extracted core
OUT, toned against quiet wake-up                        1.8 mV         2.2 mV (ss_hot)             within 10 mV    extracted core
Held levels when the hold ends                          -0.2 mV        -1.15 mV (ff_hot)           within 5 mV     extracted core
OUT at READY against 20 us later, after the least sleep 3.0 mV         5.8 mV (ss_cold)            within 10 mV    extracted core
The same, 20 mismatch samples, after the least sleep    -2.7 to 5.7 mV 5.7 mV                      within 10 mV    extracted core
First wake-up 10 us after power-up, quiet / tone        319 / 500 ns   500 ns (tone, every corner) at most 1000 ns extracted core
Gain error there, 1 us after RX_EN                      0.002 dB       0.009 dB (ss_cold)          at most 0.5 dB  extracted core
First wake-up 1 ms / 1 s after power-up, quiet          463 / 569 ns   831 ns (ss_hot, 1 s)        at most 1000 ns extracted core
Follower margin, lossy 50 ohm line                      63.7 deg       54.9 deg (ff_cold)          at least 45 deg extracted core
Follower margin, lossy 75 ohm line                      57.2 deg       48.9 deg (ff_cold)          at least 45 deg extracted core
Ring-down, lossless 75 ohm line                         182 ns         497 ns (ff_cold)            at most 50 ns   extracted core
Model gain gap to twice the bandwidth                   0.190 dB       0.252 dB (ff_hot)           at most 0.5 dB  model
======================================================= ============== =========================== =============== ==============

The power-up rows come from the powerup bench. Both supplies ramp from 0 V
in 10 us, RST_N is released 2 us later, and RX_EN rises a wait after both
supplies reach 1.62 V. A wait of 1 s leaves every node at its sleeping
level, so that row stands for a wake-up after a long sleep, and READY then
comes with OUT up to 11.9 mV from its level 20 us later (ss_hot).

The largest terminal voltage and forward bias are taken over the whole echo
run, 1.4 Vpp burst included, and the crossings of VDDD against VDDA give
1.92 to 1.9802 V and 232 to 455 mV. Three of these rows are not met and
stand in signoff/pending (section 10). Power is limited at the typical corner
only. The power bench at every corner (``make power-corners``, run once
outside CI on the same circuit) gives the following figures.

======= ============ ==============
Corner  Active power Standby, VDDA
======= ============ ==============
tt      3.23 mW      40.1 uA
ss_hot  2.68 mW      32.7 uA
ss_cold 2.09 mW      31.9 uA
ff_hot  5.26 mW      52.5 uA
ff_cold 4.43 mW      51.0 uA
======= ============ ==============

Every figure of every bench at every corner is in figures.rst.

6 Typical curves
================

Gain and phase from the bus to OUT at tt (the model bench's .ac run, extracted
core):

.. image:: plots/gain.png

Input-referred noise density at the bus at tt, without the element's own
thermal noise (the model bench's .noise run, extracted core), with the
model's fit:

.. image:: plots/noise.png

Gain against the bus amplitude of a stepped 7.5 MHz tone after a real
wake-up (p1db bench, tt, extracted core):

.. image:: plots/compression.png

The output after the least sleep, quiet and with a 20 mVpp tone that starts
before RX_EN, with the 10 mV band around the level at 20 us (wake bench, tt,
extracted core):

.. image:: plots/wake.png

One replayed 50 us frame of the carotid scene of section 7.3 (model fitted at
tt in the same run):

.. image:: plots/frame.png

7 Behavioural model
===================

7.1 Equations
-------------

model/rx_channel.py refers every signal to the row-bus node. Input noise is
added to the bus voltage, the sum is scaled by the gain and phase that the
transistors' own tone steps show at its envelope, shaped by up to four poles,
and clipped at the limits that OUT reached during those steps:

::

  u(t)                = vbus(t) + vn(t)
  c(t)                = Re{ ua(t) T(|ua(t)|) }, ua the analytic signal of u
  y(t)                = h * c, H(s) = A / prod(1 - s/pk), two to four poles
  OUT(t) - OUT(20 us) = clip(Re{ ya(t) E(|ya(t)|) } + w(t), OUTmin - L, OUTmax - L)

  vn:   Gaussian, density en(f) = ew * sqrt(1 + fc / f)
  T:    the measured table, gain in dB and phase interpolated on log amplitude,
        1 below the first step, the output held above the last
  E:    expands the envelope by what the clip takes off, so that a tone at a
        step's amplitude has that step's gain
  L:    the settled level of OUT
  w(t): sum over the release steps k of
        (shift_k + a_k * exp(-(t - t_k) / tau_k)) for t >= t_k, less its
        value at 20 us

The step times t_k come from the sequencer itself, in Icarus. The model
bench (``command = "python3 model/bench.py"``) fits the rest at each corner
from block runs of the analog channel without the sequencer: an .ac and a
.noise run, four transients that each release one step more of a wake-up at
the sequencer's offsets, and a stepped tone after the last of them. Step k is
the k-th run less the (k-1)-th, and each tail is fitted on the times at which
it last leaves a set of bands from half its peak down to 0.5 mV. The fit
takes the fewest poles, up to four, that follow the .ac run within 0.1 dB
from 100 kHz to twice the -3 dB frequency, and the bench prints the largest
gap between the two over that span as model.gain_gap_db. It then runs the
transistors' own wake-up at that corner, the first half of the wake bench
with the sequencer, and prints the magnitude of the difference between the
two settling times as model.wake_error_ns.

7.2 Fitted parameters
---------------------

The parameters fitted at each corner are listed in the following table, with
the model's wake-up time against the transistors' (model bench, extracted
core, the run above). The fit takes
the fewest poles, up to four, that follow the .ac run within 0.1 dB from
100 kHz to twice the -3 dB frequency, and takes four, two damped pairs, at
every corner. The noise corner is a parameter of the fit over 10 kHz to
20 MHz and not a device's flicker corner, and the floor is taken at each
corner's own temperature, so it is not the noise row's figure.

======= ======== ========== =========== ======== =========== ============ ========== ============ ========= =========== =====
Corner  Gain at  Pair 1     Pair 2      Gain gap Noise floor Noise corner 1 dB point OUT limits   Model     Transistors Error
        7.5 MHz  (MHz, Q)   (MHz, Q)    (dB)     (nV/rtHz)   (MHz)        (mVpp)     (V)          wake (ns) wake (ns)   (ns)
======= ======== ========== =========== ======== =========== ============ ========== ============ ========= =========== =====
tt      17.17 dB 63.2, 0.68 167.6, 0.88 0.190    2.96        23.1         179        0.16 to 1.51 311       331         20.3
ss_hot  17.06 dB 50.1, 0.67 133.1, 0.85 0.155    4.66        9.8          143        0.18 to 1.31 366       338         28.5
ss_cold 17.18 dB 50.0, 0.66 125.9, 0.91 0.147    4.17        9.8          160        0.13 to 1.39 315       356         41.3
ff_hot  17.15 dB 76.0, 0.71 207.9, 0.84 0.252    1.98        66.2         166        0.25 to 1.57 301       312         11.5
ff_cold 17.21 dB 87.5, 0.70 220.8, 0.83 0.194    1.48        93.6         211        0.18 to 1.68 300       312         12.5
======= ======== ========== =========== ======== =========== ============ ========== ============ ========= =========== =====

The release steps fitted at tt are listed in the following table. A tail's
amplitude is held to the peak of its step (design notes 5.6).

======= ========= ========== ========= ========
Step    Time (ns) Shift (mV) Tail (mV) Tau (ns)
======= ========= ========== ========= ========
en      55.0      -45.38     131.05    13.6
pre_lna 295.0     -0.11      18.89     24.0
pre_drv 355.0     0.53       4.23      519.9
connect 395.0     -0.47      -2.45     702.1
======= ========= ========== ========= ========

7.3 Frame replay
----------------

model/frame.py replays 50 us pulse-echo frames through the channel fitted at
a corner (``make frame`` fits it at tt and prints the table). The scene is a
carotid artery seen through 0.5 dB/(cm MHz) of tissue at 1540 m/s: a 400 mVpp
echo from the lens at 0.46 mm, the skin at 2.3 mm, the near and far walls at
14 and 20 mm (80 mVpp before attenuation), 60 weak scatterers in the lumen
and 300 in the tissue around it (Rayleigh amplitudes, seed 7). Each echo is a
Gaussian 7.5 MHz pulse of the element's 45% bandwidth, given as its voltage
at the bus. Every frame adds its own seeded noise (seeds 1 to 4), the
wake-up tail from RX_EN at time 0, and the compression.

An echo's SNR is its ideal output (gain and poles only) against the
difference between the model's output and the ideal output of the whole
scene, within 0.3 us of each arrival, after both have passed a zero-phase
Butterworth band-pass of order 4 over the element's band, 3.4 to 11.6 MHz
(8.41 MHz of noise bandwidth). A frame's SNR is the same over the whole
frame. The table below was printed by ``model/frame.py`` on the channel
fitted at tt by the model bench of section 7.2.

::

  Echo SNR of 4 frames of 50 us, model fitted at tt
  echo           depth (mm)  bus (mVpp)  frame 1   frame 2   frame 3   frame 4
  lens                  0.5      384.42       6.1       6.1       6.1       6.1
  skin                  2.3       49.19      55.4      55.6      53.4      55.1
  near wall            14.0       23.88      49.0      48.4      47.8      46.2
  far wall             20.0       14.23      43.7      47.7      46.0      46.2
  lumen           14.4-19.6        0.03     -12.0     -12.4     -13.7     -12.0
  tissue           3.2-36.9        4.08      28.5      28.1      28.6      28.3
  frame                                       6.2       6.2       6.2       6.2
  Band 3.4 to 11.6 MHz, the element's, as a Butterworth band-pass of order 4 (8.41 MHz of noise bandwidth)
  Output noise in the band 131 uV rms, from 20 kHz to 250 MHz 344 uV rms

The lens echo is 2.3 times the 1 dB point, and its compression and the phase
lag of the compressed tone set its SNR and the frame's. The skin, the walls
and the tissue are limited by noise. The lumen's scatterers lie below the
noise of one element, as they do without beamforming.

7.4 Records
-----------

The records that are too long for CI run on the model (``make records``, on the
model that ``make model`` fits at tt): a full compression sweep and a 2 ms
output spectrum, each ending in a check of the model against its own fitted
figure, and ``make records`` fails when one misses. They were last run on the
model fitted before the bus was moved to vbus and the follower's input to a
native device, where both checks were met (the 1 dB point within 0.002 dB of
the tone steps, and the in-band noise within 0.7% of the fit). They were not
run again on the repaired channel.

The model holds OUT within the limits that it measured during the tone steps,
and above the last step its fundamental is held, so it is meant for echoes up
to the largest step, 560 mVpp on the bus.

8 Sequencer
===========

rx_sequencer is checked by a self-checking Icarus testbench against a
reference model written from the timing table of section 4.2, and taken
through the stock OpenROAD flow for sky130_fd_sc_hd, then timed at the slow
and the fast corner one at a time with the flow's extracted parasitics. The
results of the run above are listed in the following table.

===================================== ===================================================
Check                                 Result
===================================== ===================================================
Testbench (seq)                       0 failures over 154820 cycles: every step
                                      interrupted, the least sleep, RX_EN as a level,
                                      reset at every step and every cycle of the hold,
                                      RX_EN between clock edges, and 3 seeded random runs
                                      of 40000 cycles
Reset test                            0 unknown outputs, RST_N low from time 0
Planted bugs (tests/seq/mutants.sh)   8 of 8 logic bugs caught, 4 of 4 broken inputs
                                      stop the bench, 0 failures on the product
Flow (flow)                           60 x 60 um die, 0 routing DRC and antenna
                                      violations
Setup slack, 5% derate                1.38 ns, worst at the slow corner (ss, 100 C,
                                      1.60 V)
Hold slack, 5% derate                 0.097 ns, worst at the fast corner (ff, -40 C,
                                      1.95 V)
===================================== ===================================================

The outputs are given 4 ns after the clock edge for their wires to the kit
buffers in front of the analog switches. RX_EN and RST_N are asynchronous and
feed two-stage synchronisers, so they are bounded by a 2 ns maximum delay to
their first stage in place of setup. The kit's fast Liberty is at 1.95 V, 30 mV
under the top of VDDD's range, and that margin is not checked.

9 Drawn core
============

lna_core, lna_caps and precharge are drawn by layout/lna.py (``make layout``).
The input pair is a common-centroid quad with dummies in an n-well tied to tail,
and the tail device sits in a VDDA well of its own. Cf and the eight Cg units
form a 3 x 3 common-centroid array with Cf in the centre and a ring of dummy
units, with Cin, Ccd and Cc beside it. The inp and fb switches are translated
copies of each other. Before it draws a cell, the layout script refuses a
matched group (the input quad, the folding sinks, m7 and m8, and the Cf and
Cg array) whose devices differ in finger count per row or in centroid, which
LVS cannot see. The areas are listed in the following table.

=========== ============= ==================
Cell        Area (um2)    Size (um)
=========== ============= ==================
lna_core    5917          43.3 x 136.5
lna_caps    12245         139.9 x 87.6
precharge   109           11.4 x 9.6
=========== ============= ==================

The drawn cells, left to right (scripts/layout_plot.py, ``make docs``):

.. image:: plots/layout.png

10 Known limitations
====================

Three rows of the project's own are not met and stand in signoff/pending. A
1.4 Vpp burst on the bus still takes inp 0.36 V below VSSA at ss_cold through
Cin, and at 85 C the source junction of the LNA's output cascode on lna_out
is forward biased by up to 0.46 V while the well of that cascode floats
asleep, so stress_forward misses its 300 mV. The LNA output clips 0.2 mV
above VDDA at ff_cold, so stress_terminal misses its 1.98 V by 0.2 mV. A kick
into a lossless 75 ohm line of 300 pF rings down to 10% in 137 to 497 ns
against 50 ns, because the follower's low output impedance reflects most of
each return of the open line; into the lossy lines the loop keeps its margin.
The wake-up with a tone before RX_EN misses the 500 ns stretch aim at every
corner (525 to 533 ns), because the charge of the element's Cm decays through
Rbus. After a long sleep the floating wells of the input pair and of the
output cascode have drifted from their awake levels, so the wake-up settles
later than after the least sleep and misses the 500 ns stretch aim. OUT itself
is held by the keeper.

The input switch, the bias generator, the cable driver and the top level are
not drawn, so their wires are estimated. ngspice has no periodic noise
analysis, so the noise figures come from .noise on the awake channel. The
model's noise excludes the element's own thermal noise, as the noise row
does, so the frame SNR is that of the channel alone. The crossed corners of
the design review were not run again on the repaired channel.
