==========================
rx_row design review
==========================

The plan was read before any design work by reviewers who had no part in it and
had only the requirements and the plan. They worked concrete cases by hand from the
kit's model files, and a second reading added one case on the sequencer's
inputs. Each finding is a row below with its failing case, its severity, the fix
now in the design, and the run that covers it. Figures come from the schematic in
the whole sign-off run of ``signoff/rx_row.toml`` unless the row names another run.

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
       -0.17 to -0.05 mV over the five corners, -0.08 to -0.05 mV over 20 samples at tt; VMID's largest excursion within 1 us of RX_EN, 3.4 to 6.5 mV over the corners, 6.3 to 6.8 mV over the samples.
       p1db after a real wake at ss_cold: 89.8 mVpp.
     - closed
   * - 2
     - After ``connect`` the bus, element and plate have no DC path: a strong
       echo is rectified by the clamps and the LNA output leaves for
       milliseconds; an echo during steps 1 to 3 leaves Cm's charge as a held
       step.
     - high
     - Rbus, a 20 kohm res_high_po from ROWBUS to VSSA (tau near 200 ns).
     - Wake bench with a tone from before RX_EN: settled in 642 to 675 ns over the corners. Echo
       bench, 60 mVpp burst 2 us after a 1 Vpp burst: gain 17.7 to 18.6 dB against 18.4 to 18.7 dB for the first burst,
       output level 0.5 mV at tt but -104.2 mV at ff_hot and -18.7 mV at ss_hot (see section 2) from its level before the strong burst.
     - closed for the bus; the output shift at the hot corners is a new finding
   * - 3
     - The noise shares of the first plan need overdrives that 1.62 V cannot
       bias, and the plan had no flicker term.
     - medium
     - Single-ended conversion in the NMOS sinks (L = 2 um), pair at 2 x
       0.35 mA. The sinks were later moved to gm/ID 7 (design notes 1.4).
     - ``make sizing``: vds minus vdsat of every LNA device at ss_cold with the
       output at 0.44 V and 1.18 V, smallest 56 mV (the LNA's output-side source at 1.18 V). Noise bench at 85 C
       with its per-device summary: 6.84 (tt), 7.17 (ss_hot) and 6.55 nV/rtHz (ff_hot); the sinks give 3.2 to 3.5 nV/rtHz each and the input devices 2.1 to 2.4.
     - closed
   * - 4
     - The follower loses 1.3 to 1.6 dB to body effect.
     - medium
     - Follower input nfet in an isolated p-well with its body on its source.
     - ac bench, drvin to OUT at 7.5 MHz at every corner: -0.040 to +0.023 dB. Gain row at
       ss_hot and ff_cold: 18.55 dB at ss_hot and 18.43 dB at ff_cold.
     - closed
   * - 5
     - A halved tail and a missing precharge switch cannot flip their rows.
     - high
     - The out precharge switch left out is aimed at echo_typical; the folding
       sinks at half their ratio at gain and the model.
     - The faults check. The faults are not planted yet; they stand in the
       pending list.
     - open
   * - 6
     - The 1 GH DC feeds resonate with the capacitors near 2 to 7 Hz, where a
       sweep from 1 Hz reads a spike as bandwidth and a margin at 7 Hz.
     - medium
     - Sweeps from 10 kHz, bandwidth against the gain at 1 MHz, margin at the
       highest 0 dB crossing.
     - ac and stab from 1 Hz and from 10 kHz at every corner: bandwidth 59.5 to 92.3 MHz and margins 50.7 to 61.4 deg, the same from both starts, because every feed resonance lies below 10 Hz and the figures are read far above it.
     - closed
   * - 7
     - Two 20 us wake transients with a running 50 MHz clock, at every corner
       and sample, do not fit a 30 minute CI.
     - medium
     - The clock stops 0.6 us after RX_EN; both wake-ups share one transient.
     - ``signoff sim signoff/rx_row.toml wake --corner tt --samples 0``, timed:
       43 s of CPU for one run holding both wake-ups (48.4 us of transient). Whole CI run (.ci/run on a clean clone, 8 cores): 2 min 44 s of wall time, 20 min of CPU.
     - closed
   * - 8
     - RX_EN falling after step 2 and rising one cycle later re-asserts the
       precharge for 20 ns only.
     - medium
     - The sequencer holds the precharge for N_SLEEP cycles (1 us) before a new
       wake-up.
     - Restart bench (tests/seq/restart_tb.sv), RX_EN dropped after every step
       and raised one cycle later: 123 of 123 checks pass.
     - closed
   * - 9
     - RX_EN rising within 1 us of sleep has two readings: lost (the channel
       sleeps through the frame) or deferred (late wake-up). RST_N released with
       RX_EN high has the same ambiguity.
     - medium
     - RX_EN is a level: if it is high when the hold ends, the wake-up starts.
       The ports table states the least RX_EN low time, 1.0 us.
     - Restart bench: a 0.5 us low wakes when the hold ends; a 50-cycle low wakes
       at once, a 49-cycle low one cycle late; RST_N released with RX_EN high
       wakes after the hold.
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
       channel meets the noise limit with 1.8 nV/rtHz to spare.
     - Noise bench summary at the three 85 C corners.
   * - A 1 Vpp echo clips the LNA output at both rails. Ccd carries the swing to
       drvin, which rises 0.3 V above VDDA and forward-biases the drain junction
       of the PMOS precharge switch on drvin. drvin loses charge, and the output
       stays 104 mV low after the echo at ff_hot (19 mV at ss_hot) until the next
       sleep.
     - medium
     - Open. vdrv sits at 3/4 of VDDA for the follower's headroom, which leaves
       drvin only 0.25 VDDA above its level. A well-switched PMOS or a lower
       vdrv with a follower that works from it is needed.
     - Echo bench, recovery_offset_mv: -104.2 mV at ff_hot.
   * - In the channel the follower's phase margin was 39 deg at ff_hot: drvin
       sees Ccd in series with the LNA's rising output impedance, and the
       follower's Cgs couples OUT back into it.
     - high
     - A resistor isolates the pull-up's coupled gate from the x node, the x
       node and the fold run at lower impedance, and the noise filter on the
       follower's current source is bypassed during wake-up.
     - stab bench: 55.9 to 61.4 deg over the corners.
