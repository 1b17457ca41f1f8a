=====================
rx_row design notes
=====================

Each design failure met while building the channel, with its cause and its fix.
Figures come from the schematic at the corner named.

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
The restart bench first compared pre_lna's change against pre_drv's edge in the
same time step, and counted edges on the same event that incremented the
count, so a same-cycle release could pass. It now samples pre_lna at the
previous falling clock edge and waits on an event raised after the count.
