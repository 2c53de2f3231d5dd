# Kiskadee-hold datasheet

Kiskadee-hold is a 256-bit gain-cell eDRAM macro for SKY130 (sky130A), organised as sixteen words of
sixteen bits. It is meant as scratch memory beside an accelerator's datapath. Each bit is a two-transistor
cell: a pfet_01v8 write device charges a storage node of about 14 fF (a cap_mim_m3_1 over the cell plus the
devices' own capacitance; 13.7 fF at ff_hot in the model's fit to the extracted column, CI 89603af), and an nfet_01v8 read device, whose source is its row's read wordline, pulls the
read bitline down when the cell holds a 1. There is no latch in the cell, so data must be rewritten within
the retention time. Every read compares the bitline with a reference taken from a 16-tap resistor ladder.
With the normal tap the macro reads data. With the other taps the same read measures how much margin each
bit has left, which is how the retention screen finds weak bits.

## Features

- 16 x 16 bits, one word a row, separate write port (WE, WA, D) and read port (RE, RA, Q)
- 1.62 to 1.98 V, -40 to 105 C, no trim
- retention of 1.69 ms at the fast, 1.98 V, 105 C corner with every write bitline held at the opposite data
  (whole macro on the extracted columns, CI 89603af)
- read access of 5.5 ns at the slow, 1.62 V, -40 C corner, from the read wordline to Q (extracted
  columns, CI 89603af)
- 6.73 pJ per 16-bit read of ones at the typical corner when every Q rises into 10 fF, 5.65 pJ when every Q
  holds (extracted columns, CI ee3017f); the specification's 6 pJ is not met yet
- 16-tap reference from 0.50 to 0.95 VDD, selected at the pins, for margin reads
- a retention-screen sequencer in SystemVerilog for sky130_fd_sc_hd, at 250 MHz
- a Python model of retention and read margin, with its parameters taken from simulations of the drawn
  column, that predicts each bit's failing tap against the idle pause

## Block diagram

```
 WE WA[3:0]          D[15:0]                                   TAP[3:0]
    |                   |                                         |
 +--v-------+     +-----v-------+                       +---------v---------+
 | decoder4 |     | wbl_driver  |--WBL[15:0]--+         | decoder4          |
 +--+-------+     +-------------+             |         | ref_ladder 16 taps|
    | 16                                      |         | tap_mux (low-Vt)  |
 +--v--------+  WWL[15:0]: idle VDD, write 0  |         +---------+---------+
 | wwl_driver|--------------------------+     |                   | VREF (+ MIM decap)
 +-----------+                          v     v                   v
 +-----------+  RWL[15:0]: idle VDD,  +--------------------------------------+
 | decoder4 +|--read V_RL------------>| 16 x column:                         |
 | rwl_driver|        ^               |   16 x gain cell on WBL and RBL      |
 +--^--------+        |               |   precharge (PMOS)                   |
    | REN       +-----+------+        |   reference sampler (C_REF)          |
 +--+--------+  | read_level |        |   StrongARM sense amplifier, latch   |--> Q[15:0]
 |rwl_release|  +------------+        +--------------------------------------+
 +--^-----^--+                                   ^
 RE RA[3:0] +------ SAE_LINE ------ line buffers <-- PRE, SAE
```

An idle read wordline sits at VDD. A read pulls the selected one down to the read level V_RL, which a
regulator holds between the level a written 0 reaches and a stored 1, so a 0 leaves its read device off.
PRE precharges every read bitline to VDD and samples VREF onto each column's C_REF. SAE fires the sixteen
sense amplifiers, which compare the bitline with C_REF. About one sense time after SAE the macro lets the
selected read wordline go back to VDD by itself, so the unselected rows that hold 1 stop feeding the
bitlines once the amplifiers have decided.

## Pins

The macro is the subcircuit `kiskadee` in `cells/kiskadee.spice`. Its ports, in order, are
`VDD VSS WE WA0..WA3 D0..D15 RE RA0..RA3 PRE SAE TAP0..TAP3 Q0..Q15`.

| pin | direction | function | input capacitance at tt |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| WE | in | while WE = 1, row WA takes D | 28.9 fF |
| WA[3:0] | in | write row address, stable while WE = 1 | 5.3 to 5.9 fF |
| D[15:0] | in | write data, driven onto the write bitlines at all times | 1.9 fF |
| RE | in | while RE = 1, read wordline RA falls to V_RL, until the macro releases it after SAE | 3.4 fF |
| RA[3:0] | in | read row address | 5.3 to 5.9 fF |
| PRE | in | PRE = 1 precharges the read bitlines and samples VREF | 1.9 fF |
| SAE | in | the rising edge fires the sense amplifiers; SAE = 0 resets them and Q holds | 1.9 fF |
| TAP[3:0] | in | VREF = (0.50 + 0.03 k) VDD for code k; use K_PIN = 13 for normal reads | 5.4 to 5.9 fF |
| Q[15:0] | out | read data, valid t_Q after SAE | |

The input capacitances are the charge each pin's 200 Ohm source sends as the pin rises, over the swing
(`signoff sim signoff/kiskadee.toml pin_caps --corner tt` on commit 90ddc04, extracted columns).

Because D drives the write bitlines at all times, the value you leave on D while the macro is idle sets
how fast stored data leaks. A 0 leaks fastest while its write bitline is at 1, and a 1 while it is at 0.
The retention below is quoted for the worst case, every write bitline at the opposite data.

## Timing

```
 read                 write
        ___          ___________                  ______
 PRE       |________|                WA, D  ====X______________X====
             ______                                    ______
 RE   ______|      |___________      WE     __________|      |__________
                 _____                               t_su  t_we  t_hold
 SAE  __________|     |________
       t_pre_re t_RE_SAE t_latch t_re_pre
 Q    ===========X valid ==========
```

| parameter | value | meaning |
|---|---|---|
| t_pre_re | 0.5 ns min | PRE falling to RE rising |
| t_RE_SAE | 4 ns | RE rising to SAE rising |
| t_latch | 1.5 ns min | SAE rising to RE falling; RE must fall before SAE falls |
| t_re_pre | 1 ns min | RE falling to PRE rising |
| SAE high | 3.5 ns min | SAE rising to SAE falling |
| t_Q | 4.5 ns max | SAE rising to Q valid, into 10 fF |
| t_su | 1 ns min | WA and D setup to WE rising |
| t_we | 5 ns min | WE pulse |
| t_hold | 1 ns min | WA and D hold after WE falling |
| t_VREF | 477 ns max | VREF settling after a full-scale tap change (ss_cold) |
| t_PU | 2.5 us min | supply at its level to the first read |

t_Q is where every macro bench samples Q, 4.5 ns after SAE rises with SAE high for 3.5 ns: there every
bit of the checkerboard and its inverse reads right at the five corners (array_rw, CI ee3017f, extracted
columns), so it is a bound and not the delay itself. The sense amplifier alone on its schematic, with SAE
at its own input, gives Q 0.97 ns after SAE at worst (t_SA, ss_cold); that is not a pin time, since SAE
reaches the amplifiers through the SAE line buffer and line. t_VREF is the worst for the ladder and
multiplexer on their schematics (CI 89603af); t_PU covers the read level's start-up (1.9 us at sf_cold,
schematic, same run). The macro lets the selected read wordline go 0.30 ns or more after the far column's
amplifier has set its Q at every corner (block bench blk_rwl_release; 1.2 ns after SAE at tt), so RE may
fall any time from t_latch after SAE until SAE falls. Keep D static from PRE falling until t_latch after
SAE. The macro's benches run a 10 ns cycle. Q is undefined from power-up until t_PU has passed and one
read is done.

## Operating range

| parameter | min | max |
|---|---|---|
| supply VDD | 1.62 V | 1.98 V |
| junction temperature | -40 C | 105 C |
| pin source impedance used in characterisation | | 200 Ohm, 100 ps edges |
| load on each Q | | 10 fF |

## Characteristics

Figures are the minimum, typical (tt, 1.8 V, 27 C) and maximum over the five corners: tt, ss_cold (ss,
1.62 V, -40 C), ff_hot (ff, 1.98 V, 105 C), sf_cold (sf, 1.62 V, -40 C) and fs_hot (fs, 1.98 V, 105 C).
The corner of each extreme is given in parentheses. "Extracted" means the whole macro with its sixteen
columns as Magic's C-only extraction of the drawn column and every other block as its schematic;
"schematic" means the block alone on its schematic; "model" means the Python model. Unless another run is
named, figures come from CI 89603af (`.ci/run` on a clean clone of commit 89603af, with an empty HOME).

| parameter | min | typ | max | from |
|---|---|---|---|---|
| retention, WBL opposite, at K_PIN | 762 us (fs_hot) | | | extracted, at ff_hot (1686 us) and fs_hot only |
| retention predicted by the model | 0.79 ms (fs_hot) | 20.6 ms | 38.2 ms (ss_cold) | model |
| read access, RWL to Q, other rows at the worst data | | | 5.51 ns (ss_cold) | extracted, at ss_cold only |
| read margin, worst of 30 samples and 16 columns | 130.3 mV (ss_cold) | 662.7 mV | | extracted |
| half-margin of a 0 | 114.4 mV (sf_cold) | 144.2 mV | | extracted |
| half-margin of a 1 | 103.9 mV (ss_cold) | 491.4 mV | | extracted |
| CREF above RBL(1) at SAE, worst of 256 cells and 30 samples, 1s written over 0s, D at 0 | 61.6 mV (sf_cold) | | | extracted, at ss_cold and sf_cold only (`make ones-sweep` on 89603af) |
| energy per 16-bit read, all bits 1, Q holding | 3.73 pJ (sf_cold) | 5.65 pJ | 8.58 pJ (ff_hot) | extracted |
| energy per 16-bit read, all bits 1, every Q rising | 4.54 pJ (sf_cold) | 6.73 pJ | 10.09 pJ (ff_hot) | extracted |
| energy per 16-bit write, 16 ones over 16 zeros | 1.14 pJ (sf_cold) | 1.66 pJ | 2.73 pJ (ff_hot) | extracted |
| standby current, idle, D at all 1 | 16.0 uA (ss_cold) | 24.0 uA | 58.8 uA (ff_hot) | extracted |
| t_SA, the sense amplifier alone, its SAE input to Q into 10 fF (not a pin time) | 0.59 ns (ff_hot) | 0.72 ns | 0.97 ns (ss_cold) | schematic |
| sense offset sigma | | 6.5 mV | | schematic, 30 samples at tt |
| comparator noise, rms | 0.84 mV (sf_cold) | 1.01 mV | 1.22 mV (fs_hot) | model, estimate from .noise |
| t_VREF, full-scale tap change | 292 ns (ff_hot) | 362 ns | 477 ns (ss_cold) | schematic |
| read level start-up | 679 ns (ff_hot) | 1082 ns | 1904 ns (sf_cold) | schematic |
| read level supply current, idle | | 15.6 uA | | schematic |
| tap step error, against the ideal 0.03 VDD | | 0.0003 % | 0.31 % (fs_hot) | extracted |
| column area | | 614.74 um2 (7.00 x 87.82 um) | | layout |

The read margin is the smaller of the CREF window, RBL(0) - RBL(1) - (vx0 - vx1), with each read's offset
at its own common mode, and the swing less the larger offset, RBL(0) - RBL(1) - max(|vx0|, |vx1|). Every
read of the margin bench has the other rows at the same data and D at the opposite of the stored data,
whose write bitline edge couples the storage node away from its level, the worse case for either bit. Each
column's sense offset is found in situ by re-reading the array with that column's VREF forced, and taken
at the worse end of its bracket, 32 mV wide for a 0 and 48 mV (52 mV at -40 C) for a 1 when every re-read
lands on its aim, so the margins are bounds from below wherever a search found both sides of the flip.
Energies count the charge of every supply group over the cycle and the charge each pin's source sends
while it pulls its pin up, times VDD (bench `read_energy`). A read's energy is the worse of a read of
ones after a read of zeros, in which every Q rises into its 10 fF load, and a repeated read of ones, in
which every Q holds; each output that changes adds about 68 fJ at tt. At tt the repeated read splits into
the sixteen sense amplifiers 1.92 pJ, the PRE and SAE lines with their buffers and the wordline release
1.24 pJ, the row drivers with the charge that idle rows feed back 1.16 pJ, precharge, reference samplers
and cell wells 0.84 pJ, the read level 0.28 pJ, the ladder and tap multiplexer 0.15 pJ, the decoders
0.04 pJ and the pins 0.02 pJ. The standby current is the supply's mean current over 20 ns of idle, 20 ns after
a write, with every pin static (same bench). The array of sixteen columns side by side covers 9836 um2
(112.0 x 87.82 um); the row decoders, drivers, read level and reference are not drawn, so the macro's
whole area is not given.

## Curves

![RBL and CREF through reads of a 0 and a 1](read_waves.png)

![Model's failing tap against the pause, with the transistor run](screen_taps.png)

![Reference taps](tap_levels.png)

![Read margin over samples and columns](margin_spread.png)

![Layout of the column](column_layout.png)

## Retention screen

The retention screen finds bits whose stored level has drifted after an idle pause. The sequencer
`logic/kiskadee_screen.sv` runs it from a 250 MHz clock. You program the pause, the range of taps and the
passes, pulse start, and read two results for every column when done rises.

| input | meaning |
|---|---|
| pause_cycles[19:0] | idle pause between writing the array and reading it, in clocks (at least 128, 512 ns) |
| tap_low[3:0], tap_high[3:0] | range of taps tried, outward from K_PIN = 13: 13, 14, 12, 15, 11, 10 and down |
| pass_enable[3:0] | passes run: checkerboard with D = 0 and with D = 1, inverse with D = 0 and with D = 1 |

For each tap and each enabled pass the sequencer writes all sixteen rows, sets TAP and holds D at the
pass's value through the pause, so that every stored bit spends the pause with its write bitline at the
opposite data in one of the passes. It then reads every row and compares Q with the data written. Only a
bit equal to the data written passes; any other Q counts as a failure.

| output | meaning |
|---|---|
| fail_below, bits 5c+4 to 5c | highest tap at or below K_PIN at which column c read a bit wrong, 16 for none |
| fail_above, bits 5c+4 to 5c | lowest tap at or above K_PIN at which column c read a bit wrong, 16 for none |

A stored 1 that has lost charge discharges its bitline less and fails at low taps, so it shows in
fail_below. A stored 0 that has gained charge starts to conduct and fails at high taps, so it shows in
fail_above. A failure at K_PIN, the normal read, appears in both. Healthy 1s already read wrong at the
lowest taps, where VREF is near half the supply: the model puts this at tap 0 at tt and up to tap 6 at
ss_cold (`doc/model-taps.md`). Set tap_low above these taps, or read a fail_below at or under them as
normal.

## Model

The Python model in `model/` predicts the retention and each bit's failing taps against the pause from
block runs of the drawn column at the corner (bench `model`). Its retention at K_PIN, with every write
bitline at the opposite data, against the whole macro on the extracted columns (bench `retention`), both
from CI 89603af:

| corner | model | extracted macro |
|---|---|---|
| ff_hot | 1707.3 us | 1686 us (passes), 1771 us (fails) |
| fs_hot | 791.7 us | 762 us (passes), 800 us (fails) |
| tt | 20.6 ms | not simulated |
| ss_cold | 38.2 ms | not simulated |
| sf_cold | 32.4 ms | not simulated |

A 0 climbing against a write bitline at VDD sets the retention at every corner. A 1 held against a write
bitline at 0 settles where its junction leakage balances the write device, about 1.93 V at ff_hot, and
never reads wrong at K_PIN. The failing taps of every bit class against the pause at the five corners are
in `doc/model-taps.md`, and `python3 -m model.screen` gives the sequencer's results for a pause and a
range of taps.
