=====================
rx_row design notes
=====================

Each design failure met while building the channel, with its cause and its fix.
Figures come from the schematic at the corner named, unless a note says that
the core was extracted.

1 Cells
=======

1.1 LNA output shorted to the cable output
------------------------------------------
The first gain run gave -85 dB. SPICE folds case, so the LNA output net ``out``
and the macro port ``OUT`` were one node in ``rx_analog``. The LNA output is
now ``lna_out`` at the levels above the cells.

1.2 Open-loop gain of 40 dB
----------------------------
With the input pair at L = 0.15 um the LNA gain from inp to out was 18.3 dB
instead of 19.1 dB. pfet_01v8 at L = 0.15 um has an intrinsic gain of about 8,
so the folding node's resistance left the loop gain near 100. The pair is now
at L = 0.25 um and the cascodes at L = 0.5 um; the gain is 19.0 dB at tt.

1.3 Mirror ratios 20% short
----------------------------
The tail carried 0.57 mA instead of 0.70 mA, and the top sources 88 uA. Their
diode sits 0.4 V higher in Vsd than they do, and channel-length modulation at
L = 0.5 um costs 20% over that. The tail and the top sources are drawn 20%
wider than the density of their diode gives.

1.4 Folding sinks were the largest noise share
----------------------------------------------
At gm/ID 10 the two sinks gave 3.4 nV/rtHz each at the bus, against 2.0 for
each input device (noise bench, tt). Their gm/ID is now 7, which costs 60 mV of
folding-node level and leaves 2.9 nV/rtHz each.

1.5 Switch noise on a current-source gate
-----------------------------------------
The output branch was first switched at the gate of the top source m8. The
on-resistance of that gate switch gave 1.8 nV/rtHz at the bus. The branch is
now switched at the PMOS cascode's gate, where a switch's noise barely reaches
the output, and m8 shares its gate with m7.

1.6 Cascode bias sink without headroom at ss_cold
-------------------------------------------------
The PMOS cascode gate sat at 0.17 V at ss_cold, leaving the NMOS unit that
sinks its reference branch 6 mV above vdsat. The PMOS cascodes and their
replica now have their bodies on their sources and are wider, which lifts vcp
to 0.25 V.

1.7 A model bin that aborts
---------------------------
An nfet_01v8 of W = 4, L = 1 with two fingers stops ngspice with "Dsub is
negative". The vcp reference sink is drawn as one finger. In bias_gen a pfet
pull-up of W = 0.42, L = 20 um aborted at ss and 85 C ("Pclm is not
positive"); it is three L = 6 um devices in series.

1.8 Bias start-up released too early
------------------------------------
The first start-up circuit released at 60 nA of reference current at ss_cold,
and the bias took 4.8 to 5.6 us to start. Its pull-up gates now sit on VSSA, so
it releases at a defined 0.3 to 1 uA, and the bias starts within 0.65 us at
every corner (startup bench). The pull-up draws 0.3 to 1 uA all the time.

1.9 Follower gain lost to the input device's own conductance
------------------------------------------------------------
With the follower's input nfet at L = 0.15 um its gm/gds was about 20 and the
gain from drvin to OUT was -0.53 dB. At L = 0.5 um (gm/gds near 120) it is
-0.05 to +0.02 dB over the corners (ac bench).

1.10 Follower source pushed into triode
---------------------------------------
With the fold cascode at L = 0.3 um, the drain of the follower's current source
rose to 40 mV under VDDA. The cascode is now biased from a replica at its own
density plus a resistor drop, which holds that node about 0.26 V under VDDA.

1.11 Pull-up gate bias lost at large signal
-------------------------------------------
The pull-up is driven from the x node through a MIM. Biased through a resistor
with a time constant of 80 to 320 ns, the coupling cap discharged within each
half period and THD reached 31%. Without any bias path the sleep charge of the
cap was wrong by up to 0.7 V. The gate is now a switch-held level, sampled from
replicas during a short pulse after en rises.

1.12 Follower margin lost in the channel
----------------------------------------
On its own bench the follower had 54 deg of phase margin; in the channel it had
39 deg at ff_hot (stab bench). drvin sees Ccd in series with the LNA's output
impedance, which rises near the 40 to 60 MHz crossing, and the input device's
Cgs couples OUT back into drvin. A 47 kohm resistor now isolates the coupled
pull-up gate from x, and x and the fold run at lower impedance. The margin is
55.9 to 61.4 deg over the corners.

1.13 Follower bias noise
------------------------
The follower's current source mirrored a 10 uA reference 29 times, and the
reference copies and their diode gave 3.4 nV/rtHz at the bus (noise bench, tt),
against 0.5 planned. The reference is now 40 uA, and the source's gate is
filtered (0.93 Mohm, 2 pF). The filter is bypassed asleep and for 75 to 150 ns
after the wake-up pulse; ending the bypass with the pulse itself kicked the
filtered gate by 7 to 8 mV through Cgd and pushed OUT out of its 10 mV band at
1 us. The follower now gives 0.7 nV/rtHz at the bus.

1.14 vbn noise in every mirror
------------------------------
Noise on vbn appears in every consumer's currents in proportion, and the LNA
reference showed 1.5 nV/rtHz at the bus with 2 pF on vbn. vbn is now decoupled
with 10 pF, which lengthens the bias start-up to 2.5 us at ss_hot, inside the
10 us limit.

1.15 Headroom checked on an ideal reference
-------------------------------------------
The first headroom listing fed the cells from an ideal 5 uA reference. The beta
multiplier gives 3.9 uA at ss_cold, so every I x R level drops by 23%: the
folding sinks fell to 27 mV over vdsat and the follower's cascode reference
sink to 37 mV. The listing now runs on bias_gen itself, the LNA's cascode
reference resistor is 27 kohm and the follower's 18 kohm, and every sized
device keeps at least 56 mV at ss_cold.

1.16 Output shift after a strong echo
-------------------------------------
A 1 Vpp echo clips the LNA output at both rails, and Ccd carries the swing to
drvin, which rose 0.35 V above VDDA. The drain junction of the PMOS precharge
switch on drvin then conducted into its VDDA well, drvin lost charge, and OUT
stayed 104 mV low after the echo at ff_hot (echo bench, recovery_offset_mv)
until the next sleep.

A well that was tied to VDDA asleep and left floating awake cut the shift only
to 75 mV, because the drain junction's capacitance to that well pumped charge
out of drvin on every cycle. The PMOS path is now two devices in series. The
one on drvin sits in a well of its own, tied to drvin, and the node between the
two floats awake, so no junction on drvin is forward biased at any swing. With
that device at L = 0.15 um its channel still carried 41 fC out of drvin while
drvin stood 0.38 V above its gate (ff_hot, current probes in a scratch deck).
At L = 0.5 um it carries 0.3 fC, and in the whole sign-off run with the core
extracted the shift is 1.4 to 2.5 mV over the corners and 2.2 to 2.5 mV at the
supply crossings.

1.17 Strong-echo level set by the integration tolerance
-------------------------------------------------------
The level after the strong burst first read 7.6 mV at tt and 13.1 mV at
ff_cold, and moved by up to 10 mV with the time step and the method. The
floating nodes inp, fb and drvin hold their level as charge, and the LNA turns
an error of 1 fC on fb into 2 mV at its output. At the default reltol of 1e-3
the integration error is of that order. At 1e-5 the level agrees within
0.6 mV with a run at 1e-6 and a 0.25 ns step (at tt 1.0 to 1.6 mV, at ff_cold
about 1.7 mV), so the echo bench runs at 1e-5 and takes about four times as
long.

1.18 Diffusion resistance of the multi-finger devices
-----------------------------------------------------
With lna_core extracted, the active power rose from 2.83 to 3.06 mW (power
bench, tt), and all of it came from lna_core. Every device with more than one
finger had nrd and nrs set for one finger, 0.29/(W/nf), and the model applies
them to the whole device, so the pair and the tail carried about 18 ohm in
each source and drain, which Magic's extraction does not give. The mirrors
ran 10 to 15% short on the schematic. nrd and nrs are now 0.29/W in every
cell, and schematic and extraction agree within 0.2% on power (3.13 against
3.14 mW). The widening of 1.3 had partly made up for the false resistance,
so the tail now carries 0.75 mA at tt against 0.70 planned and each sink
0.47 mA. It is kept, because the power stays well under 4.5 mW and the noise
falls. The larger currents raised the LNA's loop gain, see 1.19.

1.19 LNA phase margin after extraction
--------------------------------------
With the three cells extracted and the diffusion resistance set right, the LNA
loop crossed 0 dB at 89 MHz at ff_hot with 44.6 deg of margin, against 50.7
deg on the schematic with estimated wire loads (stab bench). The loop had
gained gm in the pair and lost the damping of the false source resistance.
A 0.5 pF MIM from the LNA output to VSSA (Cc in lna_caps) moves the crossing
to about 65 MHz, and the margin is 58 to 63 deg over the corners. The
bandwidth is still 55 MHz at ss_cold and the gain moved by less than 0.1 dB.

2 Sequencer and benches
=======================

2.1 Co-simulation outputs stuck at 0
------------------------------------
With RST_N high from time 0, the RTL stayed unknown and ngspice showed every
output as 0, because Icarus sets the inputs before the first process runs and
never sees a falling reset. The co-simulation wrapper resets the core once at
time 0. Power-up therefore counts as a reset, and the first wake-up of every
bench waits out the 1 us hold.

2.2 Co-simulation lost by a circuit reset
-----------------------------------------
A wake deck that ran two transients with ``alterparam`` and ``reset`` gave a
sequencer that never woke in the second one: ngspice reloads the circuit, and
d_cosim reported 0 inputs and 0 outputs with only a warning. The wake bench now
holds both wake-ups in one transient, and every transient bench fails when
READY does not rise.

2.3 Empty figure on an aborted start-up run
-------------------------------------------
When the start-up transient aborted, the bench printed an empty figure. Failing
values are now preset before the transient and every measurement has a preset
that the checks reject.

2.4 Races in the restart bench
------------------------------
The restart bench, since folded into the sequencer's bench, first compared pre_lna's change against pre_drv's edge in the
same time step, and counted edges on the same event that incremented the
count, so a same-cycle release could pass. It now samples pre_lna at the
previous falling clock edge and waits on an event raised after the count.

2.5 Scratch decks against the sign-off runs
-------------------------------------------
A scratch deck of the follower loop gave 44.9 deg where the stab bench gave
43.9 deg for the same netlist. signoff runs ngspice with ngbehavior=hsa, which
plain runs do not set. Only figures from ``signoff sim`` and ``signoff run`` are
quoted in the project's documents.

2.6 Stability probe left the follower's held gate undefined
-----------------------------------------------------------
The follower's pull-up gate has no DC path while awake, so the operating point
of the small-signal benches left it undefined, and the stab bench gave 30 deg.
The ac, noise and stab benches now add a 1 GH feed from its replica level, as
they do for the other held nodes.

2.7 A phase margin a whole turn high
------------------------------------
With the diffusion resistance corrected (1.18), the stab bench printed
404.6 deg for the LNA's margin swept from 1 Hz at ff_hot, against 44.6 deg from
10 kHz. A DC feed's lossless resonance below 10 Hz flips the loop's phase by
180 deg at once, and the unwrapping took two such flips as a whole turn. The
margin is now folded into one turn, with a test of a loop that turns once more
below its crossing.

3 Layout
========

3.1 Magic counts met4 over a MIM as capacitance
-----------------------------------------------
The first capacitor array covered each MIM with a met4 plate, and extraction
gave 180 fF from fb to VSSA instead of a few tens. Magic keeps capm on a plane
of its own and does not let it shield met4 from the met3 bottom plate, so it
adds the met4 to met3 overlap (84 aF/um2) across every capacitor, which cannot
exist in silicon. The top plates are now tapped by via3 columns under narrow
met4 straps, and fb carries 30.5 fF to VSSA. The same strap sits on every
unit, so the remainder mostly cancels in the ratio of Cg to Cf.

3.2 Shorts through the met3 tracks of lna_core
----------------------------------------------
The first LVS of lna_core shorted vg_tail to ref_t and cn_r to VSSA. A
vertical met3 track was joined to every wire of its net that it crossed, and
two tracks at one x position in the upper and lower halves took each other's
wires. Each track now joins only the wires within a given height range.

3.3 Dummies that were not dropped
---------------------------------
LVS counted extra devices in the m5/m6 and m7/m8 rows, because a dummy is
dropped only when its gate and both its diffusions are on one net, and these
had their gates on VSSA or VDDA. The m7/m8 dummies now have their gates on
src_l, their outer diffusion. m5 and m6 have no dummies, because a shorted
dummy there would hang its gate capacitance on a folding node.

3.4 via2 enclosure at the ends of the precharge tracks
------------------------------------------------------
The first DRC of precharge found five met3 enclosures of via2 under 0.065 um
(m3.4 in KLayout, met3.4 in Magic), where a met3 track ended at the edge of
the strap that it landed on. Each track now runs half its width past its
outermost via. A port label there also fell off the 5 nm grid, at the centre
of a pin with an odd number of grid steps; the pin helper now snaps its label.

3.5 A notch in the out bottom plate
-----------------------------------
Cc first had a met3 plate of its own height beside Ccd's, and KLayout reported
capm.2b (1.2 um between bottom plates) at the notch between the two. The out
plate now runs the full height of Ccd under both capacitors.


4 Model, sequencer bench and flow
=================================

4.1 Release steps that did not add up
-------------------------------------
The first block run of the model released each wake-up step 2 us after the
last. With en high and pre_lna still held, OUT drifted by 25 mV over 1.5 us
(tt, core extracted, model bench), a
state that a real wake-up leaves after 240 ns, and the fitted tails of en and
pre_lna took that drift as their own. Each block run now releases the first k
steps at the sequencer's own offsets, and step k is run k less run k - 1, so
the steps add up to the last run by construction and only the fit of each
tail can differ from it.

4.2 The first wake-up after reset starts from an arbitrary OUT
--------------------------------------------------------------
The model's first transistor run woke once after reset, as the power bench
does. The operating point left OUT at -0.45 V with the follower off (tt, core
extracted, model bench), so the en step was 1.1 V, against -57 to +125 mV over
the corners in a wake-up after sleep. The
model's own wake run now repeats the first half of the wake bench (an awake
phase with a 1 Vpp echo, the least sleep, the quiet wake-up judged at 20 us),
and its block runs wake once before the measured wake-up.

4.3 A pole fit that lost its constant term
------------------------------------------
Levy's fit of the gain and two poles first returned a gain of 1e-26. Its
columns in s and s squared spanned 18 orders of magnitude, and the least-squares
solver dropped the constant column as negligible. s is now scaled to the top
of the fit band. The band also ended at 300 MHz at first, where more poles
turn the phase beyond -180 deg and the fit returned a right-half-plane pair.
It now ends at the -3 dB frequency.

4.4 The sink-mirror fault passes the gain row
---------------------------------------------
With the output-side folding sink at half the width of its mirror, the ac bench
still gave 18.21 dB at tt (bandwidth 49.5 MHz instead of 74.8), because its DC
feed closes the LNA's loop at DC and re-centres the unbalanced pair. Released
from the precharge, the LNA settles off centre instead: the echo bench gave
16.49 dB at tt, 14.20 dB at ss_hot and 15.02 dB at ff_hot, and the wake
bench's steady gain was 15.06 dB at tt (all with the patched core extracted).
The fault is aimed at echo_corners. On the model bench (tt and ss_hot,
``signoff sim`` on the patched copy), the fitted poles move from 51.8 MHz
(Q 1.15) to 42.9 MHz (Q 0.76) at tt and from 41.9 MHz (Q 1.08) to 34.8 MHz
(Q 0.72) at ss_hot, and the noise floor from 4.17 to 6.12 nV/rtHz at tt,
while the model's gain at 7.5 MHz moves by 0.02 dB. The bench then exits with
an error, because a release step's tail has not settled within its 2.5 us
window.

4.5 Output budget of the routed sequencer
-----------------------------------------
The first flow constraints (flow bench, routed) left the outputs 2 ns after
the clock edge for the wires to the analog buffers. The slow corner gave -0.20
ns of setup slack on pre_lna and pre_drv, which the flow could not repair: the
clock tree (0.55 ns), the set flop's clock to output (1.16 ns), the output
buffer (0.24 ns) and the uncertainty (0.25 ns) add up to 2.2 ns. The budget is
now 4 ns, a fifth of the cycle. The same first run also left RX_EN's first
synchroniser stage unconstrained. It now has a zero input delay as its
reference and a 2 ns maximum delay in place of setup.

5 Model compression, noise band and poles
=========================================

5.1 Compression from one knee
-----------------------------
The model compressed the bus signal with a tanh whose fundamental is 1 dB down
at the measured 1 dB point. At tt (model bench, core extracted) it gave 14.29
dB at 383 mVpp on the bus, where the transistors' tone steps gave 10.65 dB,
and OUT swung down to -0.20 V. The transistors keep their gain within 0.1 dB
up to 143 mVpp and then lose about 2 dB for every 60 mVpp: OUT's rising edge
is slew limited into 300 pF and its floor sits at 19 mV, which a tanh does not
resemble. The model now scales the signal by the tone steps' own gain and
phase at its envelope, and clips OUT at the lowest and highest level that it
reached during the steps. At tt it gives 10.57 dB at 383 mVpp and follows
every step within 0.08 dB, and within 0.134 dB at the worst corner (ss_cold).
That remainder is the difference between the .ac gain and the transient gain
of the smallest step.

5.2 Echo SNR over 250 MHz of noise
----------------------------------
The frame replay counted the noise of its whole record, 20 kHz to 250 MHz,
in every echo's SNR (414 uV rms at OUT at tt), while the echo lies within the
element's band of 3.4 to 11.6 MHz (147 uV rms). Signal and error now pass a
band-pass of that band before the SNR, and the replay prints the band and the
rms noise under its table.

5.3 A brick-wall band spread the lens echo's error
--------------------------------------------------
The first band limit zeroed the spectrum outside 3.4 to 11.6 MHz. Its ringing
carried the error of the compressed lens echo at 0.6 us into the skin's
window at 3 us, and the skin's SNR fell to 28.0 dB (model fitted at tt, frame
1), against 46.4 dB with no band at all. The band is now a Butterworth
band-pass of order 4, applied with zero phase, whose response dies out within
a few hundred ns. The skin's SNR is 53.8 dB.

5.4 A pole pair with false peaking
----------------------------------
Two poles fitted from 100 kHz to the -3 dB frequency formed a pair of Q 1.15
at tt and 1.68 at ff_cold, a peak of 2.1 and 4.9 dB, where the .ac run peaks
by 0.37 and 0.52 dB. Above its -3 dB frequency the channel falls faster than
two poles can (phase -177 deg at 100 MHz at tt), and the fit raised the
pair's Q to follow it. Up to twice the -3 dB frequency the model was 2.9 dB
(tt) and 4.3 dB (ff_cold) off the transistors. The fit now takes the fewest
poles, up to four, that follow the response within 0.1 dB from 100 kHz to
twice the -3 dB frequency, by Levy's form with Sanathanan-Koerner reweighting,
on a sweep of 40 points a decade. It takes four at every corner. The first
pair lies at 51.5 to 86.9 MHz with Q 0.76 to 0.88, and the largest gap is
0.077 to 0.138 dB (model bench, core extracted).

5.5 The envelope of a tone switched on at once
----------------------------------------------
The model's gain at a table row first read 0.35% low in its test. The
envelope comes from a Hilbert transform, and for a tone that starts or stops
abruptly it is off by about 1/(pi w t) at a time t from the edge. The tones
that measure the model's gain now rise and fall over 12 cycles of a raised
cosine. The echoes of a frame are Gaussian pulses and need no such ramp.

5.6 A release tail carried back above its peak
----------------------------------------------
After the bus was moved to vbus, the model put the wake-up at 432 ns at tt
and 721 ns at ss_cold, where the transistors settle in 331 and 356 ns
(model_wake 100.7 and 364.7 ns, model bench, core extracted). The step of
pre_drv no longer jumps and decays: it rises to 4.6 mV over about 300 ns, as
the plate follows vbus, and then decays with 519 ns. The tail fit carried its
decay back to the step's time and gave 14.2 mV there, three times what the
step ever reached. The amplitude of a tail is now held to the peak of its
step, and the error is 0.3 to 29.5 ns at tt, ss_hot and ss_cold.

6 Input side and references
===========================

6.1 A bus limiter that moved every reference
--------------------------------------------
With the bus at vbus, nothing clips a 1.4 Vpp echo any more, and Cin carries
inp below VSSA (see 6.2). The first design therefore added an lvt NMOS from
VDDA to the bus with its gate on vmid, which sourced current into the bus once
it fell about 0.4 V under vbus. It rectified the echo: the current returned
through Rbus into the reference string, vbus rose by up to 137 mV during the
echo and took about a microsecond to come back, and the quiet wake-up settled
in 1825 ns (wake bench, tt, core extracted). The limiter was removed.

6.2 inp below VSSA during a strong echo
---------------------------------------
At 0 V the bus was clipped at -0.6 V by the junctions of the gate and the
clamps, which held inp at -0.27 V (echo bench, ff_cold). At vbus no junction
conducts: the strong burst is about 1.4 Vpp on the bus, which swung from 0.20
to 1.62 V at ff_cold, and inp, which rests at vcmi, followed the plate through
Cin down to -0.36 V at ff_cold and -0.43 V at ss_cold. The inp precharge
switch has its gate at 0 V while awake, so it turned on and fed charge from
vcmi into inp at the hot corners: OUT stood 18.6 mV (ss_hot) and 15.0 mV
(ff_hot) higher before the 60 mVpp burst than before the strong one
(strong_echo_recovery, limit 10 mV). A burst of 1 Vpp on the bus gave -4.1 mV
at ss_hot on the same circuit.

Two lvt diodes in anti-parallel between the bus and vbus now clip the bus
0.5 to 0.65 V either side of vbus. Their current stays between the bus and
vbus, so unlike the clamp of 6.1 they do not rectify the echo into the
references, and at rest their Vds is zero. With equal widths the recovery was
-3.0 mV at ss_hot and -1.4 mV at ff_hot, but the diode on the vbus side has
its source at vbus and a higher threshold, so it clipped less and the echo
left vbus off by 0.3 mV more at the next wake-up (READY 10.0 mV off at
ss_hot). At twice the width READY is 7.1 mV off at ss_hot and the recovery
-5.2 mV there (echo and wake benches, core extracted). inp still reaches
-0.32 V at ss_hot and -0.36 V at ss_cold, where lvt thresholds are highest, so
the drain junction of the inp precharge switch is forward biased by up to
360 mV (open, precharge).

6.3 The bus level moved after step 1
------------------------------------
When the LNA's tail turns on at step 1 it couples about 0.4 pC into inp and fb
through the input pair, and vcmi, which still holds them, takes it up. On a
string shared with vbus part of that charge reached vbus, the bus followed it
through Rbus and the plate joined the bus at step 4, so OUT carried a tail of
13 mV with a time constant near 0.5 us. With 10 pF on vbus the quiet wake-up
settled in 506 ns and READY came 11.8 mV off (wake bench, tt, core extracted).

A divider of its own for vcmi removed the coupling (400 and 492 ns, quiet and
tone), but within 50 uA of standby it left both strings too soft for the
charge that the precharge returns when it first closes after reset. The
bench's operating point has pre_lna low, because the co-simulation holds its
outputs at 0 there, so inp and fb start at 18 mV and lna_out at 53 mV, and the
first closing returns about 3 pC to vcmi and, through Cin, 1.4 pC to the plate
hold. The plate was then still 8 to 17 mV off at the first wake-up. A divider
of its own for vbus at 7 uA failed the same way (27 mV off after the first
closing, quiet settling 2538 ns). vbus therefore stays on the shared string
with 40 pF. Before the limiter of 6.2 the quiet wake-up then settled in 350 to
413 ns and the toned one in 483 to 550 ns at every corner.

6.4 A sampled plate hold
------------------------
Sampling the plate level when en rises, on 10 pF in rx_switch, kept the tail's
charge away from vbus, but the bus level itself still moved (6.3), and the
plate then met a bus that had drifted since the sample: quiet settling 694 ns
against 525 ns without the sample (tt, 10 pF on vbus). The plate is held
through its own branch without a sample.

6.5 Gate noise at vbus
----------------------
An lvt gate of W = 10 um at vbus gave 2.9 nV/rtHz at the bus at ss_hot, where
its Vgs is only 0.88 V, and the channel noise 7.15 nV/rtHz. At W = 20 um it
gives 2.1 nV/rtHz and the channel 6.83 nV/rtHz (noise bench, core extracted).

6.6 The limiter's trace at ss_cold
----------------------------------
The wake bench has its strong echo 1.5 us before the quiet wake-up. The two
diodes of 6.2 do not clip exactly alike, and at ss_cold, where they clip
least, the echo left vbus 0.6 mV and the plate hold 0.8 mV off at the end of
the least sleep, against 0.2 and 0.6 mV without them. The quiet wake-up at
ss_cold then settled in 775 ns instead of 413 ns, READY came 10.8 mV off at
its count of 21 cycles, and the tone offset was 7.1 mV instead of 4.4 mV
(wake bench, core extracted). The other corners settle within 363 ns quiet
and 483 ns with the tone. With the driver's input moved to vmid and READY at
30 cycles, the same bench gives 356 and 533 ns at ss_cold, READY 5.7 mV off
and a tone offset of 1.9 mV, and 338 and 533 ns at ss_hot.


7 Cable driver and the cable as a line
======================================

7.1 drvin half a volt above VDDA
--------------------------------
The echo bench's 1 Vpp burst drove drvin from 0.63 to 2.435 V at ff_cold, and
the drvin NMOS switch carried 2.435 V between its gate and drvin (stress_v,
core extracted). drvin was held at 0.75 VDDA, and through Ccd it follows the LNA
output one for one, which clips at 0.03 V and at VDDA under a strong echo. No
held level but VMID keeps drvin within the rails for every LNA output, so vdrv
is now taken from the vmid tap, and the drvin switch is the same lvt NMOS and
PMOS pair as the LNA output's. drvin now spans 0.06 to 1.96 V at ff_cold.

At 0.4 mA an input NMOS of either kit threshold needs 0.52 to 0.72 V of Vgs,
which would leave OUT at 0.19 V at ss_cold. The follower's input is therefore
the kit's native NMOS, whose Vgs is -0.15 to +0.02 V there. It sits in the
substrate, and body effect costs 1.28 to 1.39 dB: the gain is 17.12 to 17.24 dB
over the corners against 18.18 to 18.34 dB before (ac bench, core extracted).
At 40 um it loads drvin less than at 160 um (0.16 dB more gain at tt) and
still leaves the noise at 6.96 nV/rtHz at ss_hot.

7.2 The follower's output turned negative above 1 GHz
-----------------------------------------------------
Into the cable as a lossless 75 ohm line, a 2 pC kick came back every 45 ns
larger than it had left, and OUT still rang at the end of a 740 ns run (kick
bench, tt). The follower's closed-loop output impedance is low up to 300 MHz,
turns inductive above it and has a negative real part between 1.6 and 3 GHz:
its least real part was -118 to -182 ohm with the first follower over the
corners and -631 ohm with the native input at tt (stab bench). A line returns every wave to such a source
with more than unit reflection. 74 ohm in series with 10 pF from OUT to VSSA
keeps the real part at 2.5 ohm or more at every frequency and corner, and the
kick then decays (stab and kick benches).

Into the lossy lines the first follower had 28.7 to 43.6 deg (50 ohm) and
15.3 to 29.8 deg (75 ohm) at its worst crossing near 1 to 2 GHz. With the
termination the worst crossings give 54.9 to 68.1 deg and 48.9 to 61.4 deg,
least at ff_cold, and the 300 pF margin is 72.7 to 76.3 deg (stab bench, core
extracted).

7.3 A lossy line without skin effect
------------------------------------
With only its DC resistance in the line (6 ohm/m, one-way loss 0.18 Np), the
first follower showed 129 and 177 unity crossings up to 2.2 GHz and margins of
-119 and -110 deg (stab bench, tt). With so little loss the input impedance of
an open line circles between 0.18 and 5.6 times Z0 at every resonance, and a
loop with 90 deg of lag then has a crossing at most asin(tanh(2 x 0.18)), 20
deg, from -1, whatever the follower. A 64 um conductor carries 2.6 times its
DC resistance at 100 MHz and 7.7 times at 1 GHz, so each section of the lossy
lines now has three R and L cells that give that rise within 15% from 1 MHz to
6 GHz.

7.4 Transients into the lossless line that stalled
--------------------------------------------------
The kick first ran into a ladder of 1000 L and C sections and had not
finished after 12 minutes. With the kit's lossless line element and the 1 GH DC feeds of the
small-signal benches, ngspice stopped with "timestep too small" on the feed of
fb where the kick returned, 45 ns after it. The kick bench holds the released
nodes with 1 nS conductances, and the line element has rel and abs at 10, which
thin out its breakpoints; a 740 ns run then completes at every corner.

7.5 The ring-down into the lossless line is not met
---------------------------------------------------
The kick's ringing falls to 10% of its first peak 137 to 497 ns after it
(182 ns at tt, 497 ns at ff_cold), against 50 ns. The follower itself settles
within a few nanoseconds, but the open line returns each wave every 45 ns, and
a source of 5 to 9 ohm, what the 300 pF rows need up to 300 MHz, reflects 80 to
90% of it. The returns then shrink by that factor per round trip. A source
matched to the line above the echo band would absorb them, but a source that
rises from a few ohms to 75 ohm passes a band where the part of each return
that OUT shows, G(1 + G) for a source reflection G, reaches 0.25. Terminations
of 75 ohm with 10, 20 and 40 pF (182 ns at tt), a step at drvin with 1 ns and
5 ns edges (142 to 316 ns at tt) and the first follower did no better. The row
stands in signoff/pending.

7.6 drvin's switch without lvt
------------------------------
A regular NMOS in place of the lvt one on drvin, tried against leakage at the
bottom of the strong echo, left drvin 19.4 mV short of VMID at the first
wake-up after reset at ss_cold (wake bench, held_error_mv), because 0.81 V of
Vgs barely turns it on. The shift after the strong echo did not change (18.31
against 18.33 mV at ss_hot): it comes from inp, which falls to -0.43 V and
forward biases the inp switch's junction. drvin's switch is lvt again.

7.7 The planted out-switch fault failed DRC
-------------------------------------------
The faulted precharge keeps the vmid and out ports on met3 stubs of 0.4 by
0.4 um, under met3's minimum area of 0.24 um2, so the faulted layout failed
DRC as well as its row. The stubs are now 0.7 um long, and the faulted cell
passes DRC and LVS.

7.8 OUT near 0 V at the first wake-up after power-up
----------------------------------------------------
With the supplies ramped from 0 V, the first wake-up 1 ms after power-up
settled in 1069 ns at ss_hot and 1094 ns at ss_cold, and 1088 and 1181 ns
1 s after it (powerup bench, core extracted, as every figure of this note).
The follower is off asleep, so OUT and its 300 pF floated and stayed near
0 V for milliseconds after the ramp. In the sampling window the pull-up
carries only its idle current, and the loop then slewed OUT by about 0.65 V
across the releases of pre_lna and pre_drv. The slew left drvin, the
references and the bus a few millivolts high, and they relaxed over
microseconds while the LNA amplified the bus's share. No wake bench showed
it, because each starts from an operating point at full supply and wakes
after a receive phase, which leaves OUT at its awake level.

A bench-only source that held OUT until RX_EN, 100 us after power-up at
ss_cold, gave 725 ns with OUT at 0.60 V and 606 ns at 0.75 V, but 338 ns at
0.90 and 1.05 V against an awake level of 0.746 V. Only a start from below
the awake level costs time, because m2 pulls OUT down within the window. A
first keeper pulled xm1's own drain to VDDA asleep. It held OUT 0.3 to
0.47 V above its level 100 us after power-up, and higher the longer the
sleep, because only leakage then set xm1's current. The keeper is now a copy
of xm1 at 1/40 of its width, switched to VDDA asleep, with a sink of 0.13 to
0.27 uA that sets its current. OUT rests 0.16 to 0.27 V above its awake
level 1 s after power-up, and the first wake-up settles in 313 to 338 ns
quiet and 500 ns with a tone 10 us after power-up, in 325 to 475 ns 1 ms
after it and in 462 to 831 ns 1 s after it, worst at ss_hot. The wells of
the input pair and of the output cascode, which still float asleep, set the
rise with the wait.

RX_EN 4 us after the supplies reach 1.62 V still failed at tt and at the
slow corners (2450 to 3250 ns, OUT 31 to 40 mV off at 1 us), because the
references were still settling from the ramp, and at the fast corners it
came before the reset hold had ended. At 7 us every corner settled in 300 to
400 ns. The datasheet asks for 10 us.
