=====================================
rx_row row receive channel datasheet
=====================================

rx_row amplifies the echo of one row of a 7.5 MHz PZT matrix by 18.3 dB and
drives 300 pF of cable. It sleeps at 13.8 uA between receive phases and settles
within 0.67 us of RX_EN. Every figure here comes from the whole sign-off run of
``signoff/rx_row.toml`` (``signoff run``), with the LNA core, its capacitors and
the reset switches extracted from their layout (capacitance only), and the
input switch, the bias generator, the cable driver and the routes between the
cells simulated as schematic with junction areas and estimated wire loads. No
figure comes from the behavioural model, which is not built yet.

1 Operation
===========

While RX_EN is low the channel is asleep. The bias generator runs, the LNA and
the follower carry no current, the bus and the input plate are clamped to VSSA,
and reset switches hold inp and fb at vcmi (VDDA/6), the LNA output at vmid
(VDDA/2) and the follower's input at vdrv (3/4 VDDA). No precharge switch
carries DC current. The PMOS path of the drvin switch is a series pair whose
device on drvin sits in a well tied to drvin, so a strong echo, which lifts
drvin above VDDA, forward-biases no junction on it. A rising RX_EN starts the
sequence below, counted in 20 ns cycles after two synchroniser stages.

The wake-up steps are listed in the following table.

====== ================= =========================================================
Step   After RX_EN (ns)  Action
====== ================= =========================================================
1      60                en: LNA tail, sinks and mirror branch, and the follower on
2      300               pre_lna falls: inp, fb and the LNA output released, output branch on
3      360               pre_drv falls: the follower's input released
4      400               connect: clamps open, transmission gate closed
5      420               READY
====== ================= =========================================================

A falling RX_EN or RST_N returns the channel to sleep 2 to 3 cycles later. The
precharge is then held for 50 cycles (1 us) before a new wake-up can start;
RX_EN is read as a level, so a rise during the hold starts the wake-up when the
hold ends.

2 Electrical characteristics
============================

The characteristics at the typical corner (1.80 V, 27 C) are listed in the
following table; noise is taken at 85 C. The range over the five corners
(1.62 to 1.98 V, 0 to 85 C, slow and fast process) is given beside it.

==================================== ================ ====================== ==========
Parameter                            tt               Five corners           Limit
==================================== ================ ====================== ==========
Gain at 7.5 MHz, bus to OUT          18.29 dB         18.18 to 18.36 dB      16 to 20
-3 dB bandwidth                      74.8 MHz         55.1 to 101.4 MHz      >= 12
Input noise at 7.5 MHz, 85 C         6.15 nV/rtHz     5.81 to 6.57 nV/rtHz   <= 9
Wake-up settling, quiet              544 ns           538 to 544 ns          <= 1000
Wake-up settling, tone before        642 ns           533 to 667 ns          <= 1000
Gain error 1 us after RX_EN          0.009 dB         0.008 to 0.010 dB      <= 0.5
Input 1 dB compression               176 mVpp         131 to 212 mVpp        >= 60
Active power                         3.14 mW          (tt only)              <= 4.5
Standby current, VDDA                13.8 uA          (tt only)              <= 50
LNA phase margin                     61.0 deg         58.3 to 63.4 deg       >= 45
Follower phase margin                62.0 deg         59.3 to 65.4 deg       >= 45
Bias start-up, 1 us ramp             0.98 us          0.37 to 2.49 us        <= 10
Echo gain, whole channel             18.34 dB         18.20 to 18.45 dB      16 to 20
Output shift after a 1 Vpp echo      1.8 mV           1.4 to 2.5 mV          within 10
==================================== ================ ====================== ==========

Under 20 fixed-seed mismatch samples at tt the wake-up settles in 544 to 642 ns
and the gain error is 0.007 to 0.011 dB. With VDDD and VDDA at opposite ends of
their range the echo gain is 18.21 to 18.45 dB. Every figure of every bench at
every corner is in figures.rst.

3 Curves
========

The gain from the bus to OUT at tt (ac bench):

.. image:: plots/gain.png

The output after the least sleep, quiet and with a 20 mVpp tone that starts
before RX_EN, with the 10 mV band around the level at 20 us (wake bench, tt):

.. image:: plots/wake.png

The gain against the bus amplitude of a stepped 7.5 MHz tone after a real
wake-up (p1db bench, tt):

.. image:: plots/compression.png

4 Drawn core
============

lna_core, lna_caps and precharge are drawn by layout/lna.py (``make layout``).
The input pair is a common-centroid quad with dummies in an n-well tied to tail,
and the tail device sits in a VDDA well of its own. Cf and the eight Cg units
form a 3 x 3 common-centroid array with Cf in the centre and a ring of dummy
units, with Cin, Ccd and Cc beside it. The inp and fb switches are translated
copies of each other. The areas are listed in the following table.

=========== ============= ==================
Cell        Area (um2)    Size (um)
=========== ============= ==================
lna_core    5917          43.3 x 136.5
lna_caps    12245         139.9 x 87.6
precharge   198           14.9 x 13.3
=========== ============= ==================

The drawn cells, left to right (scripts/layout_plot.py, ``make docs``):

.. image:: plots/layout.png

5 Known limitations
===================

The wake-up misses the 500 ns stretch aim at every corner. The behavioural
model, the sequencer's self-checking bench and flow, and two of the four
planted faults are not built yet; they stand in signoff/pending. The input
switch, the bias generator, the cable driver and the top level are not drawn.
