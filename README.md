# rx_row

rx_row is a SKY130 hard macro: one row receive channel of a 3-D carotid ultrasound
probe ASIC. It takes the row receive bus of a 7.5 MHz PZT matrix, amplifies the echo
by 17.2 dB and drives 300 pF of cable. Between receive phases it sleeps at 40 uA of
analog supply current. After the least sleep (1 us), its output is settled within
0.54 us of RX_EN at every corner. After a long sleep it settles later. READY rises
at 0.6 us. While asleep, every
node that the signal crosses on a capacitor is held at its operating level by reset
switches that carry no DC current, so a wake-up only switches branch currents on.

## 1 Block diagram

```
          rx_switch                 lna_core + lna_caps                 cable_driver
        +-----------+  plate  Cin  +--------------------+ lna_out  Ccd  +--------------+
ROWBUS -+ gate,     +---------||---+ inp  folded cascode +---+----||---+ class-AB SSF  +-- OUT
(bus,   | clamps,   |              | fb   (PMOS input)   |   |   drvin  | (native input|   300 pF
element)| limiter,  |          +---+                     |   |          | 74 ohm+10 pF)|   or a line
        | Rbus      |          |   +--------------------+    |          +--------------+
        +-----------+          +---||---+------||------------+
                                   Cg   fb     Cf
   bias_gen (always on): beta multiplier, start-up, vbn, vbp, vmid, vcmi, vdrv (at VMID),
                         vbus (23/48 of VDDA) and vplate, its branch for the plate
   rx_switch: ROWBUS -> vbus through Rbus, and through a clamp while en is low;
              plate -> vplate until connect
   precharge: inp, fb -> vcmi and lna_out -> vmid while pre_lna; drvin -> vdrv while pre_drv
   lna_caps also holds Cc, 0.5 pF from lna_out to VSSA, the LNA's compensation
   cable_driver: a keeper holds OUT above its awake level while en is low
   rx_sequencer (50 MHz, Icarus through d_cosim, kit buffers): en, pre_lna, pre_drv, connect, READY
```

## 2 Ports

The macro has the following ports. Both supplies run from 1.62 to 1.98 V; the noise
figures hold with VDDD at VDDA.

| Port   | Direction | Description |
|--------|-----------|-------------|
| VDDA   | supply    | analog supply |
| VSSA   | ground    | analog ground |
| VDDD   | supply    | sequencer and its output buffers |
| VSSD   | ground    | digital ground |
| ROWBUS | input     | row receive bus, one element on 4.5 pF |
| OUT    | output    | cable output, 300 pF |
| CLK    | input     | 50 MHz sequencer clock |
| RST_N  | input     | asynchronous reset, active low; forces sleep at once, and the precharge is then held for 50 cycles |
| RX_EN  | input     | receive enable, a level, asynchronous to CLK |
| READY  | output    | high 30 cycles (580 to 600 ns) after RX_EN. After the least sleep OUT is then within 10 mV of its settled level; after a long sleep it can still be more than 10 mV off. |

RX_EN must stay low for at least 1.0 us (50 clock cycles) for the next wake-up to start
on its rising edge. A rise during that hold is not lost: the wake-up starts when the hold
ends, and then takes its 1 us from there. After power-up, the first rising RX_EN must
come at least 10 us after both supplies reach 1.62 V.

## 3 Results

The table gives the figures of the whole sign-off run `signoff run signoff/rx_row.toml`
in `.ci/run` on a clean clone of commit 331a6c5, the same run as the datasheet's, at
tt (1.80 V, 27 C; noise at 85 C) and at the worst of the five corners. lna_core,
lna_caps and precharge are simulated from their extracted layout (capacitance only).
rx_switch, bias_gen, cable_driver and the routes between the cells are schematic, with
junction areas and estimated wire loads, until the top level is drawn. signoff reports
such a mixed run as met "on the schematic". Every corner is listed in
[doc/figures.rst](doc/figures.rst), and the datasheet with its curves is
[doc/datasheet.rst](doc/datasheet.rst).

| Figure | tt | Worst corner | Limit | Bench | Source |
|--------|----|--------------|-------|-------|--------|
| gain at 7.5 MHz | 17.21 dB | 17.12 dB (ss_hot) | 16 to 20 dB | ac | core extracted |
| -3 dB bandwidth | 63.3 MHz | 49.0 MHz (ss_cold) | at least 12 MHz (stretch 16) | ac | core extracted |
| input-referred noise at 7.5 MHz, 85 C | 6.35 nV/rtHz | 6.94 nV/rtHz (ss_hot) | at most 9 nV/rtHz | noise | core extracted |
| wake-up settling after the least sleep, quiet / tone before RX_EN | 331 / 525 ns | 533 ns (ss_hot, tone) | at most 1000 ns (stretch 500, missed with a tone) | wake | core extracted |
| wake-up settling, 20 mismatch samples | 319 to 533 ns | 533 ns | at most 1000 ns | wake | core extracted |
| first wake-up 10 us after power-up, quiet / tone | 319 / 500 ns | 500 ns (tone) | at most 1000 ns (own row) | powerup | core extracted |
| gain error there, 1 us after RX_EN | 0.002 dB | 0.009 dB (ss_cold) | at most 0.5 dB (own row) | powerup | core extracted |
| first wake-up 1 ms / 1 s after power-up, quiet | 463 / 569 ns | 831 ns (ss_hot, 1 s) | at most 1000 ns (own row) | powerup | core extracted |
| gain error 1 us after RX_EN | 0.005 dB | 0.005 dB (tt) | at most 0.5 dB | wake | core extracted |
| input 1 dB compression | 185 mVpp | 146 mVpp (ss_hot) | at least 60 mVpp | p1db | core extracted |
| active power | 3.23 mW | (tt only; 5.26 mW at ff_hot in `make power-corners`) | at most 4.5 mW | power | core extracted |
| standby current of VDDA | 40.1 uA | (tt only; 52.5 uA at ff_hot in `make power-corners`) | at most 50 uA | power | core extracted |
| LNA phase margin | 68.6 deg | 67.2 deg (ff_hot) | at least 45 deg | stab | core extracted |
| follower phase margin, 300 pF | 74.5 deg | 72.6 deg (ff_cold) | at least 45 deg | stab | core extracted |
| follower margin into a lossy 50 / 75 ohm line | 63.7 / 57.2 deg | 48.9 deg (ff_cold, 75 ohm) | at least 45 deg (own row) | stab | core extracted |
| ring-down into a lossless 75 ohm line | 182 ns | 497 ns (ff_cold) | at most 50 ns (own row, missed) | kick | core extracted |
| bias start-up, 1 us / 100 us ramp | 0.98 / 0 us | 2.49 us (ss_hot, 1 us) | at most 10 us | startup | schematic |
| echo gain, whole channel and sequencer | 17.29 dB | 17.20 dB (ff_hot) | 16 to 20 dB | echo | core extracted |
| output shift after a 1.4 Vpp echo | -2.7 mV | -3.4 mV (ff_hot) | within 10 mV (own row) | echo | core extracted |
| largest terminal voltage on the signal path | 1.80 V | 1.9802 V (ff_cold) | at most 1.98 V (own row, missed) | echo | core extracted |
| largest forward junction bias on it | 293 mV | 455 mV (ff_hot) | at most 300 mV (own row, missed) | echo | core extracted |
| OUT after a toned against a quiet wake-up | 1.8 mV | 2.2 mV (ss_hot) | within 10 mV (own row) | wake | core extracted |
| held levels when the hold ends | -0.2 mV | -1.15 mV (ff_hot) | within 5 mV (own row) | wake | core extracted |
| OUT at READY against its level 20 us later, after the least sleep | 3.0 mV | 5.8 mV (ss_cold) | within 10 mV (own row) | wake | core extracted |
| model against transistors on wake-up | 20.3 ns | 41.3 ns (ss_cold) | at most 100 ns | model | model fitted to the core extracted |
| model gain gap to twice the bandwidth | 0.190 dB | 0.252 dB (ff_hot) | at most 0.5 dB (own row) | model | model fitted to the core extracted |
| sequencer bench failures, unknown outputs after reset | 0, 0 | (no corner) | 0, 0 | seq | Icarus |
| routing and antenna violations | 0 | (no corner) | 0 | flow | routed |
| setup and hold slack, 5% derate | | 1.38 ns (slow), 0.097 ns (fast) | at least 0 ns | flow | routed |

The drawn cells are judged on their own, each with the rest of the channel as
schematic, by their analog configurations: zero DRC errors in the kit's KLayout deck
and in Magic, an LVS match, and one row each.

| Cell | Area | Row | Figure, worst corner |
|------|------|-----|----------------------|
| lna_core | 5917 um2 (43.3 x 136.5 um) | lna_stability | 66.1 deg (ff_hot), at least 45 |
| lna_caps | 12245 um2 (139.9 x 87.6 um) | gain | 17.13 to 17.26 dB, 16 to 20 |
| precharge | 109 um2 (11.4 x 9.6 um) | wake_settle, out_release (own) | 533 ns (tt), at most 1000; -0.70 mV (ss_cold), within 20 |

![The drawn core: lna_core, lna_caps and precharge](doc/plots/layout.png)

## 4 Building and testing

The project needs the sign-off command `signoff`, installed on the machine, and
judges every landing with it. Only `SIGNOFF PASS`, its last line, is signed off; a row
that stands in [signoff/pending](signoff/pending) turns the verdict into `SIGNOFF OPEN`.
In the run above lna_core, lna_caps and precharge end in `SIGNOFF PASS`. The
pending list holds the ring-down into a lossless line and the stress rows, which
are not met, the missed 500 ns stretch aim, which gates nothing, and the parts of
the plan that are not built yet (the wells that float asleep, supply rejection, the
gate's reach, standby at every corner, the bypass mode and the remaining drawn
cells), so rx_row's verdict can be no better than `SIGNOFF OPEN`.

| Command | What it does |
|---------|--------------|
| `make` | builds the sequencer's co-simulation, the gm/ID tables and the layout, and prints each device's size and headroom |
| `make layout` | draws lna_core, lna_caps and precharge into build/gds |
| `make test` | measurement and model tests, the sequencer's bench against planted bugs, then `signoff run` on every configuration in signoff/ side by side, and prints the pending list |
| `make ac` (or noise, stab, startup, wake, powerup, p1db, power, echo) | one bench at one corner, `CORNER=tt` by default |
| `make seq`, `make flow` | the sequencer's testbench, and the stock OpenROAD flow with its routed timing |
| `make model` | fits the behavioural model at tt into build/model |
| `make frame` | fits the model at tt, replays 50 us pulse-echo frames, prints their echo SNR and draws doc/plots/frame.png |
| `make docs` | rewrites doc/figures.rst, the curves in doc/plots and the layout plot from the last whole sign-off run |
| `make crossings` | runs the benches once at the crossed corners of signoff/crossed/rx_row.toml, outside CI |
| `make power-corners` | runs the power bench at the five corners, where the rows hold power at tt only |

`.ci/run` installs what the project uses on a fresh machine and runs `make test`. The
tools are ngspice 45 with d_cosim and Icarus Verilog, Magic, Netgen and KLayout for
`signoff`'s DRC, LVS and extraction, Yosys and OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME, the sky130A PDK under PDK_ROOT, Python 3 with NumPy, pytest,
Matplotlib and gdstk, and `signoff`.

## 5 Contents

| Path | Contents |
|------|----------|
| spice/ | one cell a file, and rx_row.spice, the top level |
| layout/ | the gdstk script that draws lna_core, lna_caps and precharge |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | one ngspice deck a bench, the measurement scripts in benches/post, the sequencer's testbench in benches/seq and its flow in benches/flow |
| model/ | the behavioural model, its bench of block runs and the frame replay |
| sizing/ | gm/ID sweeps, sizing and headroom listing |
| signoff/ | the sign-off configurations, the locked limits, the crossed corners and the pending list |
| tests/ | measurement and model tests, the planted faults, and the sequencer's planted bugs in tests/cases |
| doc/ | datasheet figures, design review and design notes |
