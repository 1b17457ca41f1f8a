=====================================
rx_row row receive channel datasheet
=====================================

rx_row amplifies the echo of one row of a 7.5 MHz PZT matrix by 18.5 dB and
drives 300 pF of cable. It sleeps at 13.7 uA between receive phases and settles
within 0.68 us of RX_EN. Every figure here comes from the schematic, simulated
with junction areas and estimated wire loads in the whole sign-off run of
``signoff/rx_row.toml`` (``signoff run``); no layout is extracted yet, and no
figure comes from the behavioural model, which is not built yet.

1 Operation
===========

While RX_EN is low the channel is asleep. The bias generator runs, the LNA and
the follower carry no current, the bus and the input plate are clamped to VSSA,
and reset switches hold inp and fb at vcmi (VDDA/6), the LNA output at vmid
(VDDA/2) and the follower's input at vdrv (3/4 VDDA). No precharge switch
carries DC current. A rising RX_EN starts the sequence below, counted in 20 ns
cycles after two synchroniser stages.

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

================================== ================ ====================== ==========
Parameter                          tt               Five corners           Limit
================================== ================ ====================== ==========
Gain at 7.5 MHz, bus to OUT        18.51 dB         18.40 to 18.59 dB      16 to 20
-3 dB bandwidth                    74.7 MHz         59.5 to 92.3 MHz       >= 12
Input noise at 7.5 MHz, 85 C       6.84 nV/rtHz     6.55 to 7.17 nV/rtHz   <= 9
Wake-up settling, quiet            550 ns           538 to 550 ns          <= 1000
Wake-up settling, tone before      650 ns           642 to 675 ns          <= 1000
Gain error 1 us after RX_EN        0.007 dB         0.007 to 0.012 dB      <= 0.5
Input 1 dB compression             114 mVpp         88 to 137 mVpp         >= 60
Active power                       2.83 mW          (tt only)              <= 4.5
Standby current, VDDA              13.7 uA          (tt only)              <= 50
LNA phase margin                   52.2 deg         50.7 to 53.7 deg       >= 45
Follower phase margin              58.0 deg         55.9 to 61.4 deg       >= 45
Bias start-up, 1 us ramp           0.98 us          0.37 to 2.49 us        <= 10
Echo gain, whole channel           18.59 dB         18.41 to 18.69 dB      16 to 20
================================== ================ ====================== ==========

Under 20 fixed-seed mismatch samples at tt the wake-up settles in 544 to 650 ns
and the gain error is 0.005 to 0.010 dB. Every figure of every bench at every
corner is in figures.rst.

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

4 Known limitations
===================

After a 1 Vpp echo the output stays 104 mV low at ff_hot and 19 mV low at
ss_hot until the next sleep, because the follower's input rises above VDDA and
the junction of its precharge switch conducts (echo bench). The wake-up misses
the 500 ns stretch aim at every corner. The behavioural model, the sequencer's
self-checking bench and flow, the layout of the LNA and its capacitors, and the
planted faults are not built yet; they stand in signoff/pending.
