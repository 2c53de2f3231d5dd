# Kiskadee-hold

Kiskadee-hold is a 16 x 16 gain-cell eDRAM macro on SKY130 (sky130A, sky130_fd_pr devices), the scratch
memory beside an accelerator's datapath, with a retention-screen test mode. Each bit is a 2T cell: a
pfet_01v8 write device and an nfet_01v8 read device whose source is its row's read wordline (RWL), a
row-based virtual ground. An idle RWL sits at VDD, so an unselected cell has no voltage across its read
device while the bitline is precharged. The selected RWL falls to a tracked read level V_RL, set between
the level a written 0 reaches and a stored 1, so that a weak 0 stays off; a regulating loop holds V_RL
while sixteen bitlines discharge into it. Every read compares the read bitline (RBL) against a reference
sampled from a 16-tap res_high_po ladder, so each read is also a margin measurement at a chosen tap.

The macro works from 1.62 to 1.98 V and from -40 to 105 C. Its circuits are hand-written SPICE in
`cells/`. The column (sixteen cells, precharge, reference sampler with its C_REF, sense amplifier) is
drawn by `layout/column.py`, checked in KLayout, Magic and netgen, and every row of the macro runs on
sixteen C-extracted columns; the other blocks are schematics. A Python model (`model/`) predicts the
retention and each bit's failing tap against the idle pause from block runs of the extracted column. A
sequencer in synthesisable SystemVerilog (`logic/`) runs the retention screen; it goes through the stock
OpenROAD flow on sky130_fd_sc_hd and drives the transistor-level macro through ngspice's d_cosim. The
datasheet for users of the macro is `doc/datasheet.md`.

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
 | rwl_driver|        ^               |   16 x gc2t on WBL and RBL           |
 +--^--------+        |               |   precharge (PMOS)                   |
    | REN       +-----+------+        |   ref_sample (low-Vt TG + C_REF)     |
 +--+--------+  | read_level |        |   sense_amp (StrongARM, SR latch)    |--> Q[15:0]
 |rwl_release|  +------------+        +--------------------------------------+
 +--^-----^--+                                   ^
 RE RA[3:0] +------ SAE_LINE ------ control_buffer x 2 <-- PRE, SAE
```

`rwl_release` lets RE through to the read decoder and closes it once the sense amplifiers have decided:
SAE_LINE, delayed by about one t_SA, ends the read wordline's pulse, so the unselected rows at 1 stop
feeding the falling bitlines soon after the strobe. The core `kiskadee_core` has one supply port for
each group of blocks (the columns' cells, precharge and samplers; the sense amplifiers, on the column's
own pin VDDSA; the line buffers and release; the row drivers; the read level; the reference; the
decoders; the write drivers), and the macro `kiskadee` ties them all to VDD. The energy bench feeds each
group from its own source.

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit ee3017f with an empty HOME
(named "CI ee3017f"). In it `signoff run` ended SIGNOFF PASS on `signoff/column.toml` and SIGNOFF OPEN on
`signoff/kiskadee.toml` (56 of its 59 rows met, the read energy and the two read-level rows missed and
listed), with the goal
and the three planted faults of `kiskadee.toml` passed. "Where" is the corner of the worst figure over
the row's corners; rows with samples take the worst of 30 fixed-seed mismatch runs a corner (the
read_ones rows of four), and the margin rows the worst of the sixteen columns in each. "From" names the
netlist: the macro's benches run on sixteen columns as Magic's C-only extraction of the drawn column with
every other block as its schematic (signoff labels them "schematic", pending row tool_netlist_label),
block rows on the block's schematic, and the sense amplifier, precharge and reference sampler are the
column's leaves, simulated alone from their schematics.

| row | limit | figure | where | from | run | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt | extracted columns | CI ee3017f | met |
| checkerboard | at most 0 | 0 | tt | extracted columns | CI ee3017f | met |
| read_access | at most 10 ns | 5.506 ns | ss_cold | extracted columns | CI ee3017f | met |
| read_access_stretch | at most 6 ns | 5.506 ns | ss_cold | extracted columns | CI ee3017f | met (stretch) |
| write_5ns | at most 0 | 0 | ss_cold | extracted columns | CI ee3017f | met |
| retention | at least 5 us | 1686 us | ff_hot | extracted columns | CI ee3017f | met |
| retention_stretch | at least 20 us | 1686 us | ff_hot | extracted columns | CI ee3017f | met (stretch) |
| read_margin | at least 100 mV | 130.3 mV | ss_cold sample 13 | extracted columns | CI ee3017f | met |
| tap_monotonic | at most 0 | 0 | tt | schematic | CI ee3017f | met |
| tap_steps | at most 25 % | 0.3051 % | fs_hot | schematic | CI ee3017f | met |
| read_energy | at most 6 pJ | 6.735 pJ | tt | extracted columns | CI ee3017f | missed, listed |
| read_level_phase_margin | at least 45 deg | 49.97 deg | ss_cold | schematic | CI ee3017f | met |
| retention_model | printed, gates nothing | 1707 us | ff_hot | model from block runs of the extracted column | CI ee3017f | printed; goal model_retention_error_pct 1.24 % against 25 %, met |
| logic_bench | at most 0 | 0 | no analog corner | Icarus, behavioural macro | CI ee3017f | met |
| logic_reset | at most 0 | 0 | no analog corner | Icarus, behavioural macro | CI ee3017f | met |
| logic_routed | at most 0 | 0 | slow and fast Liberty, 5 % derate | stock flow | CI ee3017f | met |
| logic_setup_slack | at least 0 ns | 0.0721 ns | slow and fast Liberty, 5 % derate | stock flow | CI ee3017f | met |
| logic_hold_slack | at least 0 ns | 0.0981 ns | slow and fast Liberty, 5 % derate | stock flow | CI ee3017f | met |
| cell_window (project) | at least 300 mV | 451.7 mV | sf_cold | schematic | CI ee3017f | met |
| cell_zero_off (project) | at least 0 mV | 72.56 mV | sf_cold | schematic | CI ee3017f | met |
| cell_one_on (project) | at least 0 mV | 110.1 mV | sf_cold | schematic | CI ee3017f | met |
| weak_zero_sf (project) | at least 0 mV | 72.56 mV | sf_cold temp=-40 vdd=1.62 | schematic | CI ee3017f | met |
| half_margin_zero (project) | at least 100 mV | 114.4 mV | sf_cold sample 18 | extracted columns | CI ee3017f | met |
| half_margin_one (project) | at least 100 mV | 103.9 mV | ss_cold sample 13 | extracted columns | CI ee3017f | met |
| margin_read_errors (project) | at most 0 | 0 | every sample at the five corners | extracted columns | CI ee3017f | met |
| read_ones_errors (project) | at most 0 | 0 | every run at ss_cold and sf_cold | extracted columns | CI ee3017f | met |
| read_ones_window (project) | at least 0 mV | 62.79 mV | ss_cold sample 4 | extracted columns | CI ee3017f | met |
| pin_timing (project) | at most 0 | 0 | ss_cold | extracted columns | CI ee3017f | met |
| read_level_data (project) | at most 30 mV | 75.74 mV | fs_hot | extracted columns | CI ee3017f | missed, listed |
| read_level_rise (project) | at most 30 mV | 68.55 mV | fs_hot | extracted columns | CI ee3017f | missed, listed |
| retention_model_floor (project) | at least 5 us | 1707 us | ff_hot | model from block runs of the extracted column | CI ee3017f | met |
| retention_model_corners (project) | at least 5 us | 791.7 us | fs_hot | model from block runs of the extracted column | CI ee3017f | met |
| model_leakage_fit (project) | at most 10 % | 1.06 % | fs_hot | model from block runs of the extracted column | CI ee3017f | met |
| model_read_fit (project) | at most 5 mV | 0.551 mV | ss_cold | model from block runs of the extracted column | CI ee3017f | met |
| model_floor_fit (project) | at most 30 mV | 7.084 mV | ff_hot | model from block runs of the extracted column | CI ee3017f | met |
| read_level_phase_margin_ss_1v98 (project) | at least 45 deg | 45.35 deg | ss_cold vdd=1.98 | schematic | CI ee3017f | met |
| read_level_start (project) | at most 2500 ns | 1904 ns | sf_cold | schematic | CI ee3017f | met |
| retention_fs_hot (project) | at least 5 us | 762.2 us | fs_hot | extracted columns | CI ee3017f | met |
| sense_time (project) | at most 1.5 ns | 0.9734 ns | ss_cold | schematic (column leaves) | CI ee3017f | met |
| sense_kick (project) | at most 10 mV | 3.883 mV | ff_hot | schematic (column leaves) | CI ee3017f | met |
| sense_kick_sf_hot (project) | at most 10 mV | 3.77 mV | sf_cold temp=105 vdd=1.98 | schematic (column leaves) | CI ee3017f | met |
| sense_kick_fs_cold (project) | at most 10 mV | 3.591 mV | fs_hot temp=-40 vdd=1.62 | schematic (column leaves) | CI ee3017f | met |
| sense_offset (project) | at most 5 mV | 0.3125 mV | tt | schematic (column leaves) | CI ee3017f | met |
| sense_offset_sigma (project) | at most 13 mV | 6.499 mV | tt, sigma of 30 samples | schematic (column leaves) | CI ee3017f | met |
| cref_tracking (project) | 0.9 to 1.1 | 1.067 | ss_cold | extracted column | CI ee3017f | met |
| rwl_delay (project) | at most 0.7 ns | 0.5049 ns | ss_cold | schematic | CI ee3017f | met |
| rwl_release (project) | at most 1 ns | 0.61 ns | ss_cold | schematic | CI ee3017f | met |
| rwl_hold_after_sense (project) | at least 0 ns | 0.3005 ns | ff_hot | schematic | CI ee3017f | met |
| wwl_edge (project) | at most 0.5 ns | 0.1213 ns | ss_cold | schematic | CI ee3017f | met |
| wwl_release (project) | at most 1 ns | 0.363 ns | ss_cold | schematic | CI ee3017f | met |
| read_level_block_data (project) | at most 30 mV | 23.04 mV | ss_cold | schematic | CI ee3017f | met |
| read_level_block_rise (project) | at most 30 mV | 21.55 mV | ss_cold | schematic | CI ee3017f | met |
| vref_power_up (project) | at most 2500 ns | 268 ns | ss_cold | schematic | CI ee3017f | met |
| ladder_resistance (project) | 150 to 300 kOhm | 197.2 kOhm | ff_hot | schematic | CI ee3017f | met |
| decoder_one_hot (project) | at most 0 | 0 | tt | schematic | CI ee3017f | met |
| precharge_restore (project) | at most 2 ns | 0.8501 ns | sf_cold | schematic (column leaves) | CI ee3017f | met |
| ref_tracking (project) | at most 1 mV | 0.047 mV | fs_hot | schematic (column leaves) | CI ee3017f | met |
| wbl_rise (project) | at most 0.5 ns | 0.1709 ns | sf_cold | schematic | CI ee3017f | met |
| wbl_fall (project) | at most 0.5 ns | 0.09024 ns | ss_cold | schematic | CI ee3017f | met |
| pre_release (project) | at most 0.5 ns | 0.2327 ns | ss_cold | schematic | CI ee3017f | met |
| pre_edge (project) | at most 0.5 ns | 0.3674 ns | sf_cold | schematic | CI ee3017f | met |
| sae_edge (project) | at most 0.5 ns | 0.2929 ns | sf_cold | schematic | CI ee3017f | met |
| read_access, column | at most 10 ns | 5.506 ns | ss_cold | extracted column alone | CI ee3017f | met |
| read_access_stretch, column | at most 6 ns | 5.506 ns | ss_cold | extracted column alone | CI ee3017f | met (stretch) |

The read margin is the smaller of the CREF window, RBL(0) - RBL(1) - (vx0 - vx1), and the swing less the
larger offset, RBL(0) - RBL(1) - max(|vx0|, |vx1|). Each read of the margin bench takes D at the opposite
of the stored data, whose write bitline edge couples every storage node away from its level, the worse
case for both bits. Each column's offset is found in situ by re-reading the array with that column's VREF
forced, and the margins take each bracket's worse end, so they are bounds from below where a search found
both sides of the flip; a search that found one side only bounds the window but not the offset's size,
and the run counts those columns as unbounded_offsets. Row margin_read_errors counts the wrong bits of
every sample's ordinary reads.

The whole macro's worst read of a 1 is bench `read_ones`: every row is written with 0s and then with 1s,
D goes to 0, and every row is read, so each 1 was written over a 0, has its write bitline at 0 and shares
its bitline with fifteen other 1s. Rows read_ones_errors and read_ones_window hold its wrong bits and its
worst CREF - RBL(1) at SAE's edge at the pin over the 256 cells, at ss_cold and sf_cold, in the first
four mismatch samples. `make ones-sweep` runs the same bench in 30 samples at each of the two corners:
on 89603af no bit read wrong and the worst CREF - RBL(1) was 61.6 mV (sf_cold, sample 6) and 62.1 mV
(ss_cold, sample 6) (`doc/ones-sweep.md`).

The read energy is the worse of two reads of sixteen 1s with every bit at 1 and 10 fF on each Q: a read
after a read of zeros, in which every Q rises (6.73 pJ at tt), and a repeated read, in which every Q
holds (5.65 pJ, repeat_energy_pj). The worse read splits by supply group at tt (CI ee3017f, extracted
columns):

| group | blocks | energy |
|---|---|---|
| sense | the sixteen sense amplifiers with their output latches and Q loads | 2.94 pJ |
| lines | PRE and SAE line buffers with their lines, and the read wordline's release | 1.23 pJ |
| rows | write and read wordline drivers, with the charge that idle rows feed back through their read wordlines | 1.18 pJ |
| column | precharge, reference samplers and the cells' wells | 0.84 pJ |
| level | read level | 0.28 pJ |
| ref | ladder and tap multiplexer | 0.15 pJ |
| decode | write, read and tap decoders | 0.10 pJ |
| write | write bitline drivers | 0.00 pJ |
| pins | every pin source while it pulls its pin up | 0.02 pJ |
| all | energy_pj | 6.73 pJ |

Against the repeated read, the sense group takes 1.02 pJ more, about 64 fJ for each output that rises, of
which its 10 fF load takes 32 fJ.

At the eight crossings of the supply, temperature and passive ranges that the five corners leave out,
each block's shortest bench and the whole macro's checkerboard on the extracted columns pass all 240
entries (`doc/crossings.md`, from `make crossings` on 89603af); the read level's phase margin is least at
ss, 1.98 V, -40 C, 45.35 degrees, which row read_level_phase_margin_ss_1v98 holds in CI.

The drawn column (`signoff/column.toml`) is clean in KLayout's and Magic's DRC; its implants enclose every
diffusion and tap by 0.125 um (psd.5a, psd.5b, nsd.5a, nsd.5b), a rule that the kit's KLayout deck does
not hold, which `tests/test_implants.py` checks on the drawn column without the butted-junction exemption.
It matches its schematic in netgen (122 devices after flattening, CI 89603af) and covers 614.74 um2 (7.00
x 87.82 um). The planted faults are caught: a via left out of RBL in the layout script (lvs,
`column.toml`), a lengthened sense-amplifier tail (row sense_time), the write device changed to the low-Vt
PMOS in the cell and in the layout, which LVS cannot see (row retention_model_floor), and a sequencer that
records a failure at K_PIN above only (row logic_bench).

## Running it

The project needs `signoff`, the sign-off command installed on the machine: only a run whose last line
is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list. It also
needs ngspice (with XSPICE's d_cosim and the Icarus bridge for the transistor run of the screen), Icarus
Verilog, Yosys, OpenROAD with the stock flow at `$FLOW_HOME`, the kit under `$PDK_ROOT`, the klayout module
(in `$PYTHON_EXE` for the layout, in `python3` for the implants' test), and pytest and matplotlib
(`requirements.txt`).

Run the main job, the whole macro writing the checkerboard and its inverse and reading them back at tt:

    make checkerboard

Run the tests as CI does (generated files, own tests, the drawn column, then `signoff run` on every
configuration in `signoff/`, the bench time table and the pending list):

    make ci

`.ci/run` installs what the project uses and then calls `make ci`. While designing, run one bench at one
corner with `signoff sim signoff/kiskadee.toml BENCH --corner tt`.

| target | what it does |
|---|---|
| `make netlists` | types out the generated netlists and the whole-macro benches |
| `make layout`, `make layout-png` | draws the column into `build/gds/column.gds`, and pictures it as `doc/column_layout.png` |
| `make unit` | runs the tests of the measurement scripts, the model and the logic's figures |
| `make logic-sim`, `make logic-flow` | runs the sequencer's bench and reset test in Icarus, and the sequencer through the stock flow into `build/logic_flow` |
| `make model-table` | writes the model's failing taps at the five corners to `doc/model-taps.md` |
| `make screen-transistor` | runs the sequencer on the transistor-level macro through d_cosim and records the result in `doc/screen-run.md` (outside CI) |
| `make plots` | draws the datasheet's curves from a finished sign-off run |
| `make crossings` | runs each block's shortest bench and the checkerboard at the crossings of the supply, temperature and passive ranges (outside CI; its table is `doc/crossings.md`) |
| `make ones-sweep` | runs the whole macro's worst read of a 1 (bench `read_ones`) in 30 mismatch samples at ss_cold and sf_cold (outside CI; its table is `doc/ones-sweep.md`) |
| `make times` | prints the wall time of every bench's runs in the last sign-off run |

## Pins

The macro is the subcircuit `kiskadee` in `cells/kiskadee.spice`, with its ports in this order:
`VDD VSS WE WA0..WA3 D0..D15 RE RA0..RA3 PRE SAE TAP0..TAP3 Q0..Q15`.

| pin | direction | function | input capacitance at tt |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| WE | in | while WE = 1, WWL[WA] is driven to 0 and row WA takes D | 28.9 fF |
| WA[3:0] | in | write row address, stable while WE = 1 | 5.3 to 5.9 fF |
| D[15:0] | in | write data, driven onto the write bitlines at all times; static from PRE falling to t_latch after SAE | 1.9 fF |
| RE | in | while RE = 1, RWL[RA] falls from VDD to V_RL, until the macro releases it after SAE | 3.4 fF |
| RA[3:0] | in | read row address | 5.3 to 5.9 fF |
| PRE | in | PRE = 1 holds every RBL at VDD and samples VREF onto each column's C_REF | 1.9 fF |
| SAE | in | the rising edge fires the sixteen sense amplifiers; SAE = 0 resets them, and Q holds | 1.9 fF |
| TAP[3:0] | in | VREF = (0.50 + 0.03 k) VDD for code k; normal reads use K_PIN = 13 | 5.4 to 5.9 fF |
| Q[15:0] | out | read data, valid 4.5 ns after SAE rises with SAE high for 3.5 ns; undefined from power-up until t_PU has passed and a read is done | |

An input's capacitance is the charge its 200 Ohm source sends into the pin as it rises, over the swing
(`signoff sim signoff/kiskadee.toml pin_caps --corner tt` on commit 90ddc04, extracted columns).

## Timing

Every time is at the pins and lives in `benches/timing.spice`, which every bench and the sequencer's
bench read.

| constant | value | meaning |
|---|---|---|
| t_cycle | 10 ns | read or write cycle used by the benches |
| t_pre_re | 0.5 ns | PRE falling to RE rising, at least |
| t_RE_SAE | 4 ns | RE rising to SAE rising |
| t_latch | 1.5 ns | SAE rising to RE falling, at least; RE must fall before SAE does, or the row is selected again |
| t_re_pre | 1 ns | RE falling to PRE rising, at least |
| t_su | 1 ns | D and WA setup before WE rises |
| t_we | 5 ns | WE pulse |
| t_hold | 1 ns | D and WA hold after WE falls |
| K_PIN | 13 | tap for normal reads (0.89 VDD) |
| t_VREF | 477 ns | VREF settling after a full-scale tap change, at ss_cold |
| t_PU | 2.5 us | supply at its level to the first read |

A read: PRE falls, RE rises t_pre_re later, SAE rises t_RE_SAE after RE, RE falls t_latch after SAE, and
PRE rises t_re_pre after that. The selected read wordline goes back to VDD by itself once SAE_LINE has
passed the release delay (it leaves the read level 1.2 ns after SAE at tt), so the read's energy does not
depend on when RE falls, as long as it falls before SAE does. Q is sampled after SAE and holds while SAE
is low. Every macro bench holds SAE high for 3.5 ns and samples Q 4.5 ns after SAE rises, where every bit
of the checkerboard and its inverse reads right at the five corners (array_rw, CI ee3017f); take Q no
sooner. The sense amplifier's own t_SA (0.97 ns at ss_cold, row sense_time) is measured from SAE at its
input on its schematic and is not a pin time. A write: D and WA are set t_su before WE rises and held
t_hold after it falls. The figures behind the constants (the read wordline's release and the far-end
write wordline's close at ss_cold, t_VREF, the read level's start-up) are in the results table and the
datasheet.

## Model

`model/` is a Python model of the macro's retention and read margin. `model/equations.py` holds one
function an equation: the write device's subthreshold current against V_SN and V_WBL with its DIBL term,
the storage node's junction leakage, the storage-node decay integrated from them, the written levels with
the write wordline's release, the write bitline's coupling, the read wordline's coupling during a read,
the read device's current, the read bitline at the strobe with the charge-back floor set by the other rows'
1s, C_REF as sampled, the reference taps and their RC settling, the sense offset and the noise. The noise is
an estimate from .noise of the sense amplifier with the sampled kT/C of C_REF and C_RBL, and is printed as
such; the offset sigma is the kit's threshold mismatch of the input pair.

The bench `model` (`benches/model.py`, a command bench) runs four small decks on the extracted column at the
corner: DC sweeps and AC runs of the storage node with the drivers at idle, writes through the real drivers
with a tap step of the reference, 60 reads of one row against its stored level with the other rows at 1, at
the checkerboard and at 0, and `.noise` of the sense amplifier. It fits the parameters (`model/fit.py`),
writes them to `model_params.json` in its run folder, and prints the retention at K_PIN with every write
bitline opposite its data, as the transistor bench `retention` takes it. Row retention_model and the goal
model_retention_error_pct compare the two at ff_hot.

`python3 -m model.screen --params PARAMS.json --pause-us P --tap-low L --tap-high H` prints the sequencer's
two results for each column as the model predicts them, and `model/export_sv.py` writes the parameters for
the sequencer's behavioural bench (`logic/tb/macro_params.svh`).

## Retention screen

`logic/kiskadee_screen.sv` is the retention-screen sequencer. It runs from a 250 MHz clock (4 ns), and
every macro pin comes from a register: PRE, RE, SAE, WE, RA and TAP on the rising edge, WA and D on the
falling edge, the edge opposite WE. A read takes five clocks (PRE falls, RE rises a clock later, SAE a
clock after RE, which is t_RE_SAE = 4 ns exactly, RE falls a clock after SAE, PRE rises and Q is taken a
clock after that), and so does a write (WE high for two clocks, 8 ns). These meet every constant of
`benches/timing.spice`.

For each tap from K_PIN outward (13, 14, 12, 15, 11, 10 and down) within the programmed range, and for each
enabled pass (the checkerboard and its inverse, each with D held at all 0 and at all 1 through the pause),
the sequencer writes all sixteen rows, sets D to the pass's value and TAP to the tap, waits the programmed
pause (at least 128 clocks, above t_VREF), reads every row and compares Q with the data written. Only a
bit equal to the data written passes; any other Q, an unknown one too, counts as a failure. Each column
keeps the first failing tap above K_PIN and the first below; a failure at K_PIN counts on both sides, and
16 means no failure. At the end TAP returns to K_PIN and busy stays high 128 more clocks.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | 250 MHz clock; reset asserted asynchronously, released through two flip-flops |
| start | in | a one-clock pulse starts a screen |
| pause_cycles[19:0] | in | idle pause in clocks, raised to 128 if smaller |
| tap_low[3:0], tap_high[3:0] | in | lowest and highest tap tried |
| pass_enable[3:0] | in | bit p runs pass p: 0 checkerboard with D = 0, 1 checkerboard with D = 1, 2 inverse with D = 0, 3 inverse with D = 1 |
| busy, done | out | busy through the screen and its end hold; done from its end to the next start |
| WE, WA, D, RE, RA, PRE, SAE, TAP | out | the macro's pins |
| Q[15:0] | in | the macro's read data |
| fail_above[79:0], fail_below[79:0] | out | column c's results in bits 5c+4 to 5c, tap 0 to 15 or 16 for none |

Its benches run in Icarus (`make logic-sim`, bench `logic_sim`). The self-checking bench
(`logic/tb/screen_bench.sv`) drives a behavioural macro (`logic/tb/kiskadee_model.sv`) whose cells decay,
couple and read by the model's equations (`logic/tb/equations.svh`) with the parameters of the model run
at tt, leak by their write bitline's level, and whose VREF settles through its RC. It plants weak bits
that fail above, below and at K_PIN, and in one column on both sides, and injects an unknown Q on column 0
at K_PIN before a wrong bit at tap 14 and on column 5 at tap 14 before a wrong bit at tap 15; it computes
the expected taps by its own path and checks every column's codes, that no result bit is unknown, the pin
timing, busy, done and the final tap. The reset test fails on any unknown output. The stock flow
(`make logic-flow`, bench `logic_flow`, `logic/flow/config.mk` and `constraint.sdc`) routes the sequencer
at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate and prints the
routing and design-rule violations and the worst setup and hold slack from its own reports.

On transistors, `make screen-transistor` runs the sequencer in Icarus inside ngspice (d_cosim,
`benches/screen/screen.py` around the wrapper `benches/screen/screen_top.sv`) against the whole macro on
the extracted columns at tt, through dac bridges with 100 ps edges and the 200 Ohm pin impedance and adc
bridges from Q, one ngspice run a pass and tap window, and prints each column's two results beside the
model's prediction for the same pause and taps. A Q between 20 and 80 % of VDD reaches the wrapper as
unknown; the wrapper gives the sequencer the complement of the data written to that row and logs the bit
as undecided, so it counts as a failure. The record writer refuses runs whose sequencer hash is missing in
a run folder, differs between folders, or differs from `logic/kiskadee_screen.sv` as committed. The last
record, `doc/screen-run.md`, is from a clean clone of 90ddc04: a 0.512 us pause over taps 12 to 15 in all
four passes and taps 0 to 4 in passes 0 and 2 (six runs, 22389 CPU seconds, six at a time). Around K_PIN
no column fails and no bit is undecided, on transistors and in the model alike; at the low taps every
stored 1 fails at tap 2 and below on transistors and only at tap 0 in the model, which stays open
(`model_low_taps`).

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `column`, `array` and `kiskadee` (with `kiskadee_core`) are typed out by `cells/gen_levels.py`, `ref_ladder` by `cells/gen_ref_ladder.py` and `tap_mux` by `cells/gen_tap_mux.py` |
| `layout/` | `column.py`, the klayout.db script that draws the column, and `sense_amp.py`, the sense amplifier's placement that it imports |
| `benches/` | plain ngspice decks; the whole-macro decks are typed out by `benches/gen_benches.py` from `benches/timing.spice`; `benches/retention.py` and `benches/model.py` are command benches; `benches/screen/` holds the transistor run of the sequencer; `benches/post/` the measurement scripts; `benches/blocks/` the block benches; `benches/crossings/` the configuration of the crossings run |
| `signoff/` | `kiskadee.toml`, the macro's sign-off configuration, `column.toml`, the drawn column's, their locked limits, and `pending`, the open items |
| `model/` | the Python retention and margin model: equations, block-run decks, fit, retention, the screen's prediction, the failing-tap table and the parameter export for the logic bench |
| `logic/` | the retention-screen sequencer, its bench, behavioural macro and reset test in `logic/tb/`, and its flow configuration and figures in `logic/flow/` |
| `scripts/` | the bench time table, the crossings table and the datasheet's plots |
| `tests/` | tests of the measurement scripts, the model, the flow figures, the screen's record and the plots, the implants' enclosure in the drawn column, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves, the design review and its table, the design notes, the attempts on open rows, the crossings table, the model's failing-tap table and the transistor run of the screen |

## Open items

`signoff/pending` is the one list of what is open, and CI prints it. It holds:

- the read energy, 6.73 pJ at tt against 6 pJ for a read of ones after a read of zeros, in which every Q
  rises into its 10 fF load (the repeated read takes 5.65 pJ); the releases of the wordline before the
  strobe that were tried worsen the read level's rows (`doc/attempts/read_energy.md`);
- the read level's rows read_level_data and read_level_rise, missed at the hot corners (and the rise by
  4.9 mV at tt) on the extracted columns: with every other bit at 1 the unselected rows feed the
  falling bitlines a steady current, which drops across the rail, the driver and the wordline until the
  strobe (attempts in `doc/attempts/`);
- CI's CPU time, 201.0 CPU-minutes in CI ee3017f (262.5 to 283.5 in CI 89603af to b91bdf5, 362.0 in CI
  8ba4ce0 on a slower spell of the same host) against 150,
  most of it the 150 locked margin runs (see below, and `doc/attempts/ci_cpu_time.md`);
- the margin bench's offset resolution: each column's offset is bracketed to 32 to 52 mV, not the 2 mV
  first aimed at, and every margin printed is the bracket's worse end;
- the cases mended at the crossings with the kit's low or high passives, which a project row cannot hold
  (a row's `at` sets deck parameters, not the resistor and capacitor corner);
- the model's read of a 1 at the lowest taps, two taps better than the transistor run of the screen;
- one tool item: signoff labels the macro benches' netlist "schematic" although each run's `cells.spice`
  holds the column extracted by Magic.

## CPU time per bench

CI ee3017f took 30.5 minutes on this machine's eight cores and 201.0 CPU-minutes (user and system time of
`.ci/run` and all it started, from `/usr/bin/time`), against the 150 CPU-minutes that CI must stay within;
this is open (`ci_cpu_time`). A 2-core machine of the same speed would need about 101 minutes. The table
gives the wall seconds of each bench's runs in CI ee3017f, read by `make times` (`scripts/run_times.py`)
from "Total elapsed time" in each ngspice log, or from the wall time that the logic's commands print;
signoff ran eight at once, one ngspice thread each, and the flow on two threads. The faults' reruns
(84 s) and the column's configuration (about 2 minutes) are not in the table. The same host has run
slower: CI 89603af, on the same circuits, took 262.5 CPU-minutes and 40.9 minutes (blk_decoder4 26.4
against 15.6 s a run), CI b91bdf5 283.5 CPU-minutes and 43.0 minutes. CI 8ba4ce0, on a clean clone of
the same circuits and on the same eight cores, took 362.0 CPU-minutes and 55.5 minutes (margin 67.3 and
blk_decoder4 49.9 s a run against 38.3 and 15.6 s), which would put a 2-core machine near 181 minutes.

| bench | runs | seconds | seconds a run |
|---|---|---|---|
| margin | 150 | 5748 | 38.3 |
| read_ones | 8 | 1696 | 212.1 |
| array_rw | 5 | 1530 | 306.0 |
| retention | 2 | 671 | 335.3 |
| model | 5 | 447 | 89.5 |
| read_energy | 5 | 445 | 89.1 |
| blk_sense_amp | 37 | 298 | 8.1 |
| logic_flow | 1 | 222 | 222.4 |
| pin_timing | 2 | 154 | 77.0 |
| read_access | 1 | 110 | 109.9 |
| blk_decoder4 | 5 | 78 | 15.6 |
| blk_rwl_release | 5 | 59 | 11.7 |
| blk_control_buffer | 5 | 38 | 7.5 |
| blk_tap_mux | 5 | 36 | 7.2 |
| write | 1 | 35 | 34.5 |
| logic_sim | 1 | 21 | 21.4 |
| blk_read_level_loop | 6 | 18 | 3.1 |
| blk_rwl_driver | 5 | 15 | 3.0 |
| blk_read_level | 5 | 14 | 2.9 |
| blk_wwl_driver | 5 | 14 | 2.7 |
| cell | 9 | 13 | 1.5 |
| column_caps | 5 | 9 | 1.9 |
| blk_ref_sample | 5 | 7 | 1.4 |
| taps | 5 | 7 | 1.3 |
| blk_wbl_driver | 5 | 2 | 0.4 |
| blk_precharge | 5 | 1 | 0.2 |
| blk_ref_ladder | 5 | 1 | 0.2 |
| all | 298 | 11690 | |

