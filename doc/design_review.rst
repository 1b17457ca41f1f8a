==========================
rx_row design review
==========================

The plan was read before any design work by reviewers who had no part in it and
had only the requirements and the plan. They worked concrete cases by hand from the
kit's model files, and a second reading added one case on the sequencer's
inputs. Each finding is a row below with its failing case, its severity, the fix
now in the design, and the run that covers it. Figures come from the whole
sign-off run of ``signoff/rx_row.toml``, with lna_core, lna_caps and precharge
extracted from their layout and the other cells schematic, unless the row names
another run.

1 Findings
==========

The findings and their status are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 30 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (figure)
     - Status
   * - 1
     - With ``en`` high and ``pre_lna`` still held, the open-loop LNA drives its
       branch current into the out precharge switch; VMID moves 110 to 200 mV,
       Cf stores it and the output rests 0.13 to 0.25 V off mid-supply at
       ss_cold.
     - high
     - The output branch (the NMOS and PMOS cascodes of the output side) turns on
       only when ``pre_lna`` falls; the left branch, tail and sinks turn on with
       ``en``. The out switch is an lvt NMOS with a PMOS.
     - Wake bench: LNA output minus VMID just before ``pre_lna`` falls,
       -0.26 to -0.03 mV over the five corners, -0.08 to -0.04 mV over 20
       samples at tt; VMID's largest excursion within 1 us of RX_EN, 4.7 to
       7.4 mV over the corners, 6.7 to 8.2 mV over the samples. p1db after a
       real wake at ss_cold: 137.3 mVpp.
     - closed
   * - 2
     - After ``connect`` the bus, element and plate have no DC path: a strong
       echo is rectified by the clamps and the LNA output leaves for
       milliseconds; an echo during steps 1 to 3 leaves Cm's charge as a held
       step.
     - high
     - Rbus, a 20 kohm res_high_po from ROWBUS to VSSA (tau near 200 ns).
     - Wake bench with a tone from before RX_EN: settled in 533 to 667 ns
       over the corners. Echo bench, 60 mVpp burst 2 us after a 1 Vpp burst:
       gain 18.20 to 18.57 dB (strong_echo_gain) against 18.20 to 18.45 dB
       for the first burst; output level 1.4 to 2.5 mV from its level before
       the strong burst (strong_echo_recovery, row 12).
     - closed
   * - 3
     - The noise shares of the first plan need overdrives that 1.62 V cannot
       bias, and the plan had no flicker term.
     - medium
     - Single-ended conversion in the NMOS sinks (L = 2 um), pair at 2 x
       0.35 mA. The sinks were later moved to gm/ID 7 (design notes 1.4).
     - ``make sizing`` (schematic): vds minus vdsat of every LNA device at
       ss_cold with the output at 0.44 V and 1.18 V, smallest 55 mV (the
       LNA's output-side source at 1.18 V). Noise bench at 85 C with its
       per-device summary: 6.15 (tt), 6.57 (ss_hot) and 5.81 nV/rtHz (ff_hot);
       Rbus gives 2.8 nV/rtHz and each folding sink 2.7 at tt.
     - closed
   * - 4
     - The follower loses 1.3 to 1.6 dB to body effect.
     - medium
     - Follower input nfet in an isolated p-well with its body on its source.
     - ac bench, drvin to OUT at 7.5 MHz at every corner: -0.055 to
       +0.003 dB. Gain row: 18.33 dB at ss_hot and 18.20 dB at ff_cold.
     - closed
   * - 5
     - A halved tail and a missing precharge switch cannot flip their rows.
     - high
     - The out precharge switch left out is aimed at echo_corners (row 10).
       The folding-sink mirror at half its ratio was planned against gain and
       is aimed at echo_corners too (row 17).
     - The faults check: fault_out_precharge moves echo_corners to 9.46 dB at
       ss_hot, and fault_sink_mirror moves it below 16 dB (row 17).
     - closed
   * - 6
     - The 1 GH DC feeds resonate with the capacitors near 2 to 7 Hz, where a
       sweep from 1 Hz reads a spike as bandwidth and a margin at 7 Hz.
     - medium
     - Sweeps from 10 kHz, bandwidth against the gain at 1 MHz, margin at the
       highest 0 dB crossing.
     - ac and stab from 1 Hz and from 10 kHz at every corner: bandwidth 55.1
       to 101.4 MHz and margins 58.3 to 65.4 deg, the same from both starts,
       because every feed resonance lies below 10 Hz and the figures are read
       far above it. A feed resonance once unwrapped the 1 Hz figure by a
       whole turn (404.6 deg at ff_hot), so the margin is now folded into one
       turn.
     - closed
   * - 7
     - Two 20 us wake transients with a running 50 MHz clock, at every corner
       and sample, do not fit a 30 minute CI.
     - medium
     - The clock stops 0.6 us after RX_EN; both wake-ups share one transient.
     - ``signoff sim signoff/rx_row.toml wake --corner tt --samples 0``, timed:
       153 s of CPU for one run holding both wake-ups (48.4 us of transient)
       with the core extracted, of which about 9 s is the extraction, against
       78 s on the schematic. The echo bench runs at reltol 1e-5 and takes
       about 100 s, and the model bench at the five corners 7 min 18 s of CPU
       (``signoff sim signoff/rx_row.toml model --samples 0 -j 5``). Whole CI
       run (.ci/run on a clean clone of dbae799, 8 cores, the four
       configurations side by side): 15 min 4 s of wall time.
     - closed
   * - 8
     - RX_EN falling after step 2 and rising one cycle later re-asserts the
       precharge for 20 ns only.
     - medium
     - The sequencer holds the precharge for N_SLEEP cycles (1 us) before a new
       wake-up.
     - Sequencer bench (seq), case interrupt: RX_EN dropped on every cycle of
       the wake-up and raised one cycle later, every output compared with the
       reference model on every cycle; logic_bench 0 failures.
     - closed
   * - 9
     - RX_EN rising within 1 us of sleep has two readings: lost (the channel
       sleeps through the frame) or deferred (late wake-up). RST_N released with
       RX_EN high has the same ambiguity.
     - medium
     - RX_EN is a level: if it is high when the hold ends, the wake-up starts.
       The ports table states the least RX_EN low time, 1.0 us.
     - Sequencer bench, cases least_sleep, least_sleep_after_reset, level and
       level_pulse: RX_EN low for 45 to 55 cycles, rises within the hold, and
       RST_N released with RX_EN high, each against the reference model;
       logic_bench 0 failures.
     - closed

2 Findings of the first build
=============================

These were found while building the channel and are kept with the design notes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by (figure)
   * - Rbus at 20 kohm gives 2.6 to 2.9 nV/rtHz at the bus, over the plan's
       2 nV/rtHz share.
     - low
     - None: 32 kohm would meet the share but slow the bus restore, and the
       channel meets the noise limit with 2.4 nV/rtHz to spare.
     - Noise bench summary at the three 85 C corners.
   * - A 1 Vpp echo clips the LNA output at both rails. Ccd carries the swing to
       drvin, which rises 0.35 V above VDDA and forward-biases the drain
       junction of the PMOS precharge switch on drvin. drvin loses charge, and
       the output stays 104 mV low after the echo at ff_hot (19 mV at ss_hot)
       until the next sleep. Every later echo of a frame rides on the shift.
     - medium
     - The PMOS path is two devices in series, the one on drvin in a well tied
       to drvin and at L = 0.5 um (design notes 1.16). The echo bench runs at
       reltol 1e-5, where the level agrees within 0.6 mV with tighter runs
       (design notes 1.17).
     - strong_echo_recovery, a row of the project's own: 1.4 to 2.5 mV over
       the corners, 2.2 to 2.5 mV at the supply crossings; strong_echo_gain
       18.20 to 18.57 dB.
   * - In the channel the follower's phase margin was 39 deg at ff_hot: drvin
       sees Ccd in series with the LNA's rising output impedance, and the
       follower's Cgs couples OUT back into it.
     - high
     - A resistor isolates the pull-up's coupled gate from the x node, the x
       node and the fold run at lower impedance, and the noise filter on the
       follower's current source is bypassed during wake-up.
     - stab bench: 59.3 to 65.4 deg over the corners.

3 Review of the drawn core
==========================

The plan for the drawn core was read in the same way before it was built,
and four cases were found, rows 10 to 13. Rows 14 to 16 were found by
extraction, and section 4 gives the crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 30 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (figure)
     - Status
   * - 10
     - With the LNA output's precharge switch left out, echo_typical still
       passes at tt (18.0 dB on the schematic), because lna_core holds its
       output branch off while ``pre_lna`` is high. Once precharge is drawn,
       a patch to its schematic alone reaches no simulation.
     - high
     - The fault patches the layout script and the schematic alike, rebuilds
       the GDS (build = "make layout") and is aimed at echo_corners.
     - Faults check of rx_row.toml: echo_corners falls to 9.46 dB at ss_hot
       with the switch left out and the cell extracted.
     - closed
   * - 11
     - A precharge configuration judged on wake_settle alone passes a cell
       without its out switch: the LNA output minus VMID at release moves to
       -110 to -266 mV, and wake_settle stays near 540 to 680 ns.
     - medium
     - precharge.toml adds out_release, a row of the project's own: the LNA
       output minus VMID just before ``pre_lna`` falls, within 20 mV.
     - ``signoff run signoff/precharge.toml``: out_release -0.22 to -0.03 mV
       over the corners; its faults check with the out switch left out gives
       -533 to -325 mV.
     - closed
   * - 12
     - One n-well for the input quad and the tail device shorts tail to VDDA,
       or leaves the tail device with the wrong body.
     - medium
     - The quad and its dummies sit in an n-well tied to tail; the tail device
       sits in a VDDA well of its own.
     - lvs of lna_core (match), and its faults check: fault_centroid, two
       fingers of the quad wired to the other device, fails lvs.
     - closed
   * - 13
     - ac, noise and stab drive ``en`` and ``connect`` from {vdd} and the
       precharge controls from 0 V, and startup has no sequencer, so a
       crossing of VDDD against VDDA changes nothing on those benches. The
       logic bridge drove the buffers to 1.8 V whatever VDDD was.
     - medium
     - The crossings run on the echo bench, which carries the sequencer and
       its kit buffers, with VDDD from the parameter vddd (default {vdd}).
       The bridges' levels and thresholds follow vddd, and the bench's clock,
       reset and enable swing to VDDD.
     - echo_vddd_low (VDDD 1.62 V, VDDA 1.98 V at ff_hot and ff_cold):
       18.21 to 18.22 dB; echo_vddd_high (VDDD 1.98 V, VDDA 1.62 V at ss_hot
       and ss_cold): 18.42 to 18.45 dB.
     - closed
   * - 14
     - With lna_core extracted, the active power rose from 2.83 to 3.06 mW.
       nrd and nrs of every multi-finger device were set for one finger, so
       the schematic carried about 18 ohm in each source and drain of the
       pair and the tail.
     - medium
     - nrd and nrs are 0.29/W in every cell (design notes 1.18). Schematic
       and extraction now agree within 0.2% on power.
     - Power bench at tt: 3.133 mW on the schematic, 3.139 mW extracted.
     - closed
   * - 15
     - With the three cells extracted and the diffusion resistance set right,
       the LNA's phase margin fell to 44.6 deg at ff_hot (50.7 deg on the
       schematic with estimated wire loads), below the 45 deg limit.
     - high
     - Cc, a 0.5 pF MIM from the LNA output to VSSA in lna_caps, lowers the
       crossing from 89 to 67 MHz at ff_hot (design notes 1.19).
     - lna_stability: 58.3 to 63.4 deg over the corners; 56.6 deg at ff_hot in
       the lna_core configuration. Bandwidth 55.1 MHz at ss_cold.
     - closed

   * - 16
     - Extraction adds capacitance to every node of the drawn cells, which
       could take the LNA's margin or the wake-up past their limits.
     - medium
     - None needed. Extraction lowers the bandwidth and adds capacitance on
       the LNA output, which raises both margins.
     - The whole run against ``signoff sim signoff/rx_row.toml ac noise stab
       startup wake p1db power echo --schematic`` on the same circuit: LNA
       margin 56.4 to 58.3 deg at ff_hot, follower margin 57.9 to 59.3 deg,
       wake-up 666.7 ns at ss_cold in both and 641.7 ns over the samples in
       both, gain error 1 us after RX_EN 0.0105 to 0.0099 dB, bandwidth 59.3 to
       55.1 MHz at ss_cold, noise 6.45 to 6.57 nV/rtHz at ss_hot, echo gain
       18.42 to 18.34 dB at tt.
     - closed

4 Crossed corners
=================

Each bench that carries a block's function (ac, stab, startup at both ramps,
wake, p1db, and noise where hot) was run once at twelve crossings of the
specification's ranges by ``make crossings`` (signoff/crossed/rx_row.toml):
slow process at 1.98 V, fast process at 1.62 V, each hot and cold; slow
process with low resistors and capacitors and fast process with high ones,
each hot and cold; and the skewed processes sf and fs at 1.62 V cold and at
1.98 V hot. The two crossings of VDDD against VDDA are row 13.

The crossings were run twice: on the schematic with estimated wire loads,
before rows 14 and 15 were mended, and on the final circuit with the core
extracted.
No binding row failed at any crossing in either run, so none needed a fix or a
row of its own. The wake-up misses the 500 ns stretch aim there too, as at the
locked corners. The worst figures of the run on the extracted core are listed
in the following table.

================================ ============== ====================== =====================
Row                              Worst          Crossing               Range
================================ ============== ====================== =====================
gain (16 to 20 dB)               18.17 dB       ff_1v62_hot            18.17 to 18.35 dB
bandwidth (at least 12 MHz)      58.2 MHz       sf_cold                58.2 to 82.1 MHz
noise at 85 C (at most 9)        6.39 nV/rtHz   ff_hot_rc_high         6.00 to 6.39 nV/rtHz
wake_settle (at most 1000 ns)    658 ns         sf_cold                456 to 658 ns
wake_gain (at most 0.5 dB)       0.011 dB       fs_cold                0.005 to 0.011 dB
compression (at least 60 mVpp)   136 mVpp       ss_hot_rc_low          136 to 194 mVpp
lna_stability (at least 45 deg)  56.9 deg       ss_hot_rc_low          56.9 to 66.0 deg
driver_stability (at least 45)   60.0 deg       sf_hot                 60.0 to 64.8 deg
bias_startup (at most 10 us)     1.91 us        ss_hot_rc_low, 1 us    0 to 1.91 us
================================ ============== ====================== =====================

5 The model, the sequencer bench and the flow
=============================================

These were found while building the model, the sequencer's bench and its flow.
None changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 30 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (figure)
     - Status
   * - 17
     - The folding-sink mirror at half its ratio passes the gain row (18.21 dB
       at tt), because the ac bench's DC feed re-centres the unbalanced pair.
     - high
     - The fault is aimed at echo_corners, where the released LNA settles off
       centre (design notes 4.4). The ac bench is unchanged: its feed stands
       for the charge that the precharge leaves, which is right for a sound
       core.
     - Faults check of rx_row.toml: fault_sink_mirror fails echo_corners,
       14.20 dB at ss_hot and 14.20 to 17.70 dB over the corners, two of
       them outside.
     - closed
   * - 18
     - Release steps applied 2 us apart do not add up to a wake-up: with en
       high and pre_lna held, OUT drifts by 25 mV over 1.5 us.
     - medium
     - Block run k releases the first k steps at the sequencer's offsets, and
       step k is run k less run k - 1 (design notes 4.1).
     - model_wake at every corner.
     - closed
   * - 19
     - A 2 ns output budget for the sequencer's outputs cannot be met at the
       slow corner: clock tree, clock to output, buffer and uncertainty take
       2.2 ns.
     - medium
     - The outputs get 4 ns, a fifth of the cycle, for the wires to the kit
       buffers in front of the analog switches (design notes 4.5).
     - flow_setup at the slow and fast corners with a 5% derate.
     - closed

6 Review of the landed channel
==============================

The landed channel was read cell by cell and bench by bench, and its
waveforms were read at tt, ss_cold and ff_hot. The cases that were shown by a
run are listed in the following table, with the repair and the run that
covers it. Figures before a repair come from the echo and wake benches on the
landed channel (core extracted); figures after it from the whole sign-off run
named in the datasheet, unless the row names another run. Rows 20 to 22 are
held only in part and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 30 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by (figure)
     - Status
   * - 20
     - A 1 Vpp echo overstresses the bus switches and drvin. The bus rests at
       0 V, so the burst swings it from -0.60 to +0.78 V. The gate NMOS sees
       2.58 V from gate to channel (2.61 V at ss_cold with VDDD at 1.98 V),
       the junctions of the gate and the clamps are forward biased, and drvin
       rises to 2.44 V, 0.5 V above VDDA.
     - high
     - The bus rests at vbus (23/48 of VDDA) through Rbus, and two lvt diodes
       in anti-parallel clip it 0.54 to 0.65 V either side of vbus. The gate
       is one lvt NMOS. drvin is held at VMID, so it stays within the rails
       for any LNA output, and the follower's input is the kit's native NMOS
       (design notes 6.1, 6.2 and 7.1).
     - stress_terminal and stress_forward with their supply crossings, on the
       echo bench at every corner (benches/post/stress.py, with tests).
       stress_v falls to 1.62 to 1.98 V; it misses by 0.2 mV at ff_cold,
       where lna_out clips 0.2 mV above VDDA. forward_mv falls from 676 mV to
       361 mV at ss_cold, where inp still falls to -0.36 V through Cin, and
       the output cascode's source junction on lna_out reaches 455 mV at
       85 C while its well floats asleep.
     - pending
   * - 21
     - The references settle slower than the least sleep. VMID is a tap of
       12 x 50 kohm with 10 pF, and at the first wake-up after reset it is
       72 mV low at tt, so p1db is measured on an LNA 70 mV off centre.
     - medium
     - A string of 12 x 5 kohm (30 uA at tt), whose taps settle from the
       charge of the first closing within a microsecond (design notes 6.3).
     - wake_held_levels, a row of the project's own: the held nodes against
       their settled levels when the hold ends, at the first wake-up after
       reset and after the least sleep, within 5 mV at every corner.
     - closed
   * - 22
     - READY rises at 420 ns, but OUT enters its 10 mV band at 544 to 667 ns.
     - medium
     - The settling is faster (313 to 356 ns quiet, 525 to 533 ns with a
       tone), and READY rises 30 cycles (600 ns) after RX_EN. The 500 ns
       stretch is still missed with a tone.
     - ready_settled and ready_settled_mismatch, rows of the project's own:
       OUT at READY's rise within 10 mV of its level 20 us later, quiet and
       with a tone, at every corner and over 20 samples. seq and flow follow
       the new count.
     - closed
   * - 23
     - The cable is a line. Into a lossless 75 ohm line of 300 pF the
       follower's loop crosses unity again near 2.7 GHz with -8 to -37 deg of
       margin, and no bench drives a line.
     - medium
     - 74 ohm in series with 10 pF from OUT to VSSA keeps the real part of
       the output impedance positive at every frequency. The stab bench
       drives lossy 50 and 75 ohm lines with skin effect, and a kick bench
       the lossless line (design notes 7.2 to 7.5).
     - line50_stability and line75_stability, rows of the project's own,
       at every unity crossing, at least 45 deg at every corner.
       line_ring_down is missed: the open line's returns fall to 10% in 137
       to 497 ns against 50 ns.
     - pending
   * - 24
     - The frame replay overstates compression and noise: the model's tanh
       gives 14.29 dB at 383 mVpp where the transistors give 10.65 dB, the
       SNR counts noise to 250 MHz, and the pole pair has Q up to 1.68.
     - medium
     - Compression from the transistors' tone steps with OUT's limits, SNR
       in the element's band, up to four poles fitted to twice the -3 dB
       frequency, and known-answer tests of both extractions (design notes
       5.1 to 5.4).
     - model_gain_gap, a row of the project's own, at most 0.5 dB at every
       corner; model tests; the frame table in the datasheet.
     - closed
   * - 25
     - Both quad rows rewritten as eight inp fingers then eight fb fingers
       pass LVS, because the finger counts are unchanged.
     - medium
     - The layout script refuses a matched group (the input quad, the sinks,
       m7 and m8, the Cf and Cg array) whose devices differ in finger count
       per row or in centroid (layout/matching.py, with tests).
     - fault_quad_centroid of lna_core.toml, caught by ``make layout``; the
       old centroid fault still fails lvs.
     - closed
   * - 26
     - Figures on another circuit than stated: the stab bench left out the
       route loads, the datasheet labelled bias start-up as extracted, and
       comments gave old figures.
     - low
     - The stab bench carries the six route loads of rx_analog, start-up is
       labelled schematic, comments carry the figures of their run, and the
       datasheet lists power at every corner.
     - The documents against the runs that they name.
     - closed
   * - 27
     - In a clone under a folder with a capital letter the model bench's
       co-simulation finds no design, because ngspice folds the case of its
       path.
     - low
     - The model bench links the compiled sequencer into its run folder and
       names it by a relative path, as signoff does for the plain decks.
     - ``.ci/run`` in a clone under /tmp/CI_Run.
     - closed
   * - 28
     - A bus reference that carries the element's current ripples onto the
       plate, and a toned wake-up ends up to 85 mV away from a quiet one.
     - high
     - The plate is held from vplate, a branch of its own with a series
       resistor and decoupling, and the bus clamp opens at step 1, so only
       Rbus ties the bus to vbus while inp is released.
     - wake_tone_offset, a row of the project's own: OUT 20 us after the
       toned wake-up minus OUT 20 us after the quiet one, within 10 mV at
       every corner.
     - closed
   * - 29
     - A stress limit of 1.95 V between any two terminals fails at every
       fast corner whatever the design, because the gate NMOS has 1.98 V
       from gate to bulk.
     - high
     - stress_v takes the magnitudes of Vgs, Vgd and Vds only, at most
       1.98 V, what the supply itself puts across a device.
     - stress_terminal.
     - closed
   * - 30
     - The first wake-up 1 ms or 1 s after power-up settled in up to
       1181 ns (powerup bench), because OUT floated near 0 V asleep.
     - high
     - A keeper holds OUT above its awake level asleep.
     - powerup_settle and powerup_settle_late; fault_out_keeper.
     - closed
   * - 31
     - Settling of 0.54 us and READY within 10 mV were promised after any
       sleep, and the noise at any VDDD.
     - medium
     - Narrowed to the least sleep and to VDDD at VDDA.
     - powerup_settle_late; a noise run with connect on VDDD.
     - closed

The crossed corners of section 4 were not run again on the repaired channel.
