# rx_row

rx_row is a SKY130 hard macro: one row receive channel of a 3-D carotid ultrasound
probe ASIC. It takes the row receive bus of a 7.5 MHz PZT matrix, amplifies the echo
by 18.5 dB and drives 300 pF of cable. Between receive phases it sleeps at 14 uA of
analog supply current, and it is settled within 0.68 us of RX_EN at every corner. While asleep, every
node that the signal crosses on a capacitor is held at its operating level by reset
switches that carry no DC current, so a wake-up only switches branch currents on.

## 1 Block diagram

```
          rx_switch                 lna_core + lna_caps                 cable_driver
        +-----------+  plate  Cin  +--------------------+ lna_out  Ccd  +--------------+
ROWBUS -+ TG, clamps+---------||---+ inp  folded cascode +---+----||---+ class-AB SSF  +-- OUT
(bus,   | Rbus      |              | fb   (PMOS input)   |   |   drvin  | (isolated    |   300 pF
element)+-----------+          +---+                     |   |          |  p-well)     |
                               |   +--------------------+    |          +--------------+
                               +---||---+------||------------+
                                   Cg   fb     Cf
   bias_gen (always on): beta multiplier, start-up, vbn, vbp, vmid, vcmi, vdrv
   precharge: inp, fb -> vcmi and lna_out -> vmid while pre_lna; drvin -> vdrv while pre_drv
   rx_sequencer (50 MHz, Icarus through d_cosim, kit buffers): en, pre_lna, pre_drv, connect, READY
```

## 2 Ports

The macro has the following ports. Both supplies run from 1.62 to 1.98 V.

| Port   | Direction | Description |
|--------|-----------|-------------|
| VDDA   | supply    | analog supply |
| VSSA   | ground    | analog ground |
| VDDD   | supply    | sequencer and its output buffers |
| VSSD   | ground    | digital ground |
| ROWBUS | input     | row receive bus, one element on 4.5 pF |
| OUT    | output    | cable output, 300 pF |
| CLK    | input     | 50 MHz sequencer clock |
| RST_N  | input     | asynchronous reset, active low; forces sleep, then holds the precharge for 1 us |
| RX_EN  | input     | receive enable, a level, asynchronous to CLK |
| READY  | output    | high 420 ns after RX_EN, once the channel is awake |

RX_EN must stay low for at least 1.0 us (50 clock cycles) for the next wake-up to start
on its rising edge. A rise during that hold is not lost: the wake-up starts when the hold
ends, and then takes its 1 us from there.

## 3 Results at the typical corner

The table gives the figures of the whole sign-off run `signoff run signoff/rx_row.toml`
at tt (1.80 V, 27 C; noise at 85 C). Every figure comes from the schematic, with
junction areas and estimated wire loads; no layout is extracted yet. Every corner is
listed in [doc/figures.rst](doc/figures.rst), and the datasheet with its curves is
[doc/datasheet.rst](doc/datasheet.rst).

| Figure | tt | Limit | Bench |
|--------|----|-------|-------|
| gain at 7.5 MHz | 18.51 dB | 16 to 20 dB | ac |
| -3 dB bandwidth | 74.7 MHz | at least 12 MHz (stretch 16) | ac |
| input-referred noise at 7.5 MHz, 85 C | 6.84 nV/rtHz | at most 9 nV/rtHz | noise |
| wake-up settling, quiet / tone before RX_EN | 550 / 650 ns | at most 1000 ns (stretch 500, missed) | wake |
| wake-up settling, 20 mismatch samples | 544 to 650 ns | at most 1000 ns | wake |
| gain error 1 us after RX_EN | 0.007 dB | at most 0.5 dB | wake |
| gain error, 20 mismatch samples | 0.005 to 0.010 dB | at most 0.5 dB | wake |
| input 1 dB compression | 114 mVpp | at least 60 mVpp | p1db |
| active power | 2.83 mW | at most 4.5 mW | power |
| standby current of VDDA | 13.7 uA | at most 50 uA | power |
| LNA phase margin | 52.2 deg | at least 45 deg | stab |
| follower phase margin | 58.0 deg | at least 45 deg | stab |
| bias start-up, 1 us / 100 us ramp | 0.98 / 0 us | at most 10 us | startup |
| echo gain, whole channel and sequencer | 18.59 dB | 16 to 20 dB | echo |
| model against transistors on wake-up | not built | at most 100 ns | model (pending) |
| sequencer bench failures, unknown outputs after reset | not built | 0, 0 | seq (pending) |
| flow violations, setup and hold slack | not built | 0, at least 0 ns | flow (pending) |

## 4 Building and testing

The project needs the sign-off command `signoff`, installed on the machine, and
judges every landing with it. Only `SIGNOFF PASS`, its last line, is signed off; while
items stand in [signoff/pending](signoff/pending) the verdict is `SIGNOFF OPEN`.

| Command | What it does |
|---------|--------------|
| `make` | builds the sequencer's co-simulation and the gm/ID tables, and prints each device's size and headroom |
| `make test` | measurement tests, the sequencer's restart bench, then `signoff run` on every configuration in signoff/, and prints the pending list |
| `make ac` (or noise, stab, startup, wake, p1db, power, echo) | one bench at one corner, `CORNER=tt` by default |
| `make docs` | rewrites doc/figures.rst and the curves in doc/plots from the last whole sign-off run |

`.ci/run` installs what the project uses on a fresh machine and runs `make test`. The
tools are ngspice 45 with d_cosim and Icarus Verilog, the sky130A PDK under PDK_ROOT,
Python 3 with NumPy, pytest and Matplotlib, and `signoff`.

## 5 Contents

| Path | Contents |
|------|----------|
| spice/ | one cell a file, and rx_row.spice, the top level |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | one ngspice deck a bench, and the measurement scripts in benches/post |
| sizing/ | gm/ID sweeps, sizing and headroom listing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests and the sequencer's restart bench |
| doc/ | datasheet figures, design review and design notes |
