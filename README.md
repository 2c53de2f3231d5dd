# Kiskadee-hold

Kiskadee-hold is a 16 x 16 gain-cell eDRAM macro on SKY130 (sky130A, sky130_fd_pr devices), the scratch
memory beside an accelerator's datapath, with a retention-screen test mode. Each bit is a 2T cell: a
pfet_01v8 write device and an nfet_01v8 read device whose source is its row's read wordline (RWL), a
row-based virtual ground. An idle RWL sits at VDD, so an unselected cell has no voltage across its read
device while the bitline is precharged. It is not silent through a whole read: once a bitline reading a 1
falls below V1 - Vtn, the unselected cells of that column that hold 1 conduct from their idle RWL into it
and slow its fall, a steady current that also loads the read level (rows read_level_data and
read_level_rise, which stay open). The selected RWL falls to a tracked read level V_RL, set between the
level a written 0 reaches and a stored 1, so that a weak 0 stays off; a regulating loop holds V_RL while
sixteen bitlines discharge into it. Every read compares the read bitline (RBL) against a reference sampled
from a 16-tap res_high_po ladder, so each read is also a margin measurement at a chosen tap.

The macro is hand-written SPICE and works from 1.62 to 1.98 V and from -40 to 105 C. The column (sixteen
cells, precharge, reference sampler with its C_REF, sense amplifier) is drawn by one klayout.db script,
`layout/column.py`, which imports the sense amplifier's common-centroid placement from
`layout/sense_amp.py`; it is clean in KLayout's and Magic's DRC, matches its schematic in netgen, and every
row of the macro runs on sixteen C-extracted columns. The other blocks are schematics. A Python model
(`model/`) takes its parameters from block runs of the extracted column at each corner and predicts the
retention and each bit's failing tap against the idle pause. The retention screen is run by a sequencer in
synthesisable SystemVerilog (`logic/`), which goes through the stock OpenROAD flow on sky130_fd_sc_hd and
drives the transistor-level macro through ngspice's d_cosim. The datasheet for users of the macro is
`doc/datasheet.md`.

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
 RE RA[3:0]     +-----+------+        |   ref_sample (low-Vt TG + C_REF)     |
                | read_level |        |   sense_amp (StrongARM, SR latch)    |--> Q[15:0]
                +------------+        +--------------------------------------+
                       PRE, SAE ----------------^
```

## Results

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit 30c3fb8 with an empty HOME
on 2026-12-26 (named "CI 30c3fb8" below); CI 0fe3370, on the same decks, gave the same figures. Against
the figures this table gave from CI 0669cca, only the margin rows moved, with the margin bench's search
(design notes, Margin runs kept CI over its CPU budget), and cref_tracking is now given at its value
nearest a limit (its five values span 1.022 to 1.064). The macro's rows run on sixteen C-extracted
columns with every other block as its schematic; block rows run on the block's schematic (the sense
amplifier, precharge and reference sampler are the column's leaves, simulated alone from their
schematics). "Where" is the corner of the worst figure over the row's corners; rows with samples take the
worst of 30 fixed-seed mismatch runs a corner, and the margin rows the worst of the sixteen columns in
each. The margin figures are bounds from below: each column's offset is taken at the worse end of its
search bracket.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0  | tt | extracted columns, CI 30c3fb8 | met |
| checkerboard | at most 0 | 0  | tt | extracted columns, CI 30c3fb8 | met |
| read_access | at most 10 ns | 5.323 ns | ss_cold | extracted columns, CI 30c3fb8 | met |
| read_access_stretch (stretch) | at most 6 ns | 5.323 ns | ss_cold | extracted columns, CI 30c3fb8 | met (stretch) |
| write_5ns | at most 0 | 0  | ss_cold | extracted columns, CI 30c3fb8 | met |
| retention | at least 5 us | 1686 us | ff_hot | extracted columns, CI 30c3fb8 | met |
| retention_stretch (stretch) | at least 20 us | 1686 us | ff_hot | extracted columns, CI 30c3fb8 | met (stretch) |
| read_margin | at least 100 mV | 338.2 mV | ss_cold sample 4 | extracted columns, CI 30c3fb8 | met |
| tap_monotonic | at most 0 | 0  | tt | extracted columns, CI 30c3fb8 | met |
| tap_steps | at most 25 % | 0.3051 % | fs_hot | extracted columns, CI 30c3fb8 | met |
| read_energy | at most 6 pJ | 6.6 pJ | tt | extracted columns, CI 30c3fb8 | missed, pending |
| read_level_phase_margin | at least 45 deg | 54.35 deg | sf_cold | schematic, CI 30c3fb8 | met |
| retention_model (stretch) | printed, gates nothing | 1714 us | ff_hot | model from block runs of the extracted column, CI 30c3fb8 | printed; goal model_retention_error_pct 1.61 % against 25 %, met |
| logic_bench | at most 0 | 0 | tt (no analog corner) | Icarus, behavioural macro, CI 30c3fb8 | met |
| logic_reset | at most 0 | 0 | tt (no analog corner) | Icarus, CI 30c3fb8 | met |
| logic_routed | at most 0 | 0 | slow and fast Liberty | stock flow, CI 30c3fb8 | met |
| logic_setup_slack | at least 0 ns | 0.1693 ns | worst of slow and fast, 5 % derate | stock flow, CI 30c3fb8 | met |
| logic_hold_slack | at least 0 ns | 0.1347 ns | worst of slow and fast, 5 % derate | stock flow, CI 30c3fb8 | met |
| cell_window (project) | at least 300 mV | 451.7 mV | sf_cold | schematic, CI 30c3fb8 | met |
| cell_zero_off (project) | at least 0 mV | 66.61 mV | sf_cold | schematic, CI 30c3fb8 | met |
| cell_one_on (project) | at least 0 mV | 115.8 mV | ss_cold | schematic, CI 30c3fb8 | met |
| weak_zero_sf (project) | at least 0 mV | 66.61 mV | sf_cold temp=-40 vdd=1.62 | schematic, CI 30c3fb8 | met |
| half_margin_zero (project) | at least 100 mV | 137.2 mV | ss_cold sample 9 | extracted columns, CI 30c3fb8 | met |
| half_margin_one (project) | at least 100 mV | 209.8 mV | ss_cold sample 4 | extracted columns, CI 30c3fb8 | met |
| pin_timing (project) | at most 0 | 0  | ss_cold | extracted columns, CI 30c3fb8 | met |
| read_level_data (project) | at most 30 mV | 81.46 mV | fs_hot | extracted columns, CI 30c3fb8 | missed, pending |
| read_level_rise (project) | at most 30 mV | 85.58 mV | fs_hot | extracted columns, CI 30c3fb8 | missed, pending |
| read_level_start (project) | at most 2500 ns | 1802 ns | sf_cold | schematic, CI 30c3fb8 | met |
| retention_fs_hot (project) | at least 5 us | 762.2 us | fs_hot | extracted columns, CI 30c3fb8 | met |
| retention_model_floor (project) | at least 5 us | 1714 us | ff_hot | model, CI 30c3fb8 | met |
| retention_model_corners (project) | at least 5 us | 801.6 us | fs_hot (tt 20.6 ms, ss_cold 37.0 ms, sf_cold 30.0 ms) | model, CI 30c3fb8 | met |
| model_leakage_fit (project) | at most 10 % | 1.06 % | fs_hot | model against its DC sweeps, CI 30c3fb8 | met |
| model_read_fit (project) | at most 5 mV | 0.4512 mV | fs_hot | model against its read runs, CI 30c3fb8 | met |
| model_floor_fit (project) | at most 30 mV | 7.1 mV | ff_hot | model against its read runs, CI 30c3fb8 | met |
| sense_time (project) | at most 1.5 ns | 0.9186 ns | ss_cold | schematic (column leaves), CI 30c3fb8 | met |
| sense_kick (project) | at most 10 mV | 4.97 mV | ff_hot | schematic (column leaves), CI 30c3fb8 | met |
| sense_kick_sf_hot (project) | at most 10 mV | 4.877 mV | sf_cold temp=105 vdd=1.98 | schematic (column leaves), CI 30c3fb8 | met |
| sense_kick_fs_cold (project) | at most 10 mV | 4.575 mV | fs_hot temp=-40 vdd=1.62 | schematic (column leaves), CI 30c3fb8 | met |
| sense_offset (project) | at most 5 mV | 0.3125 mV | tt | schematic (column leaves), CI 30c3fb8 | met |
| sense_offset_sigma (project) | at most 13 mV | 5.406 mV | tt, sigma of 30 samples | schematic (column leaves), CI 30c3fb8 | met |
| cref_tracking (project) | at least 0.9 and at most 1.1 | 1.064  | ss_cold | extracted column, CI 30c3fb8 | met |
| rwl_delay (project) | at most 0.7 ns | 0.3348 ns | ss_cold | schematic, CI 30c3fb8 | met |
| rwl_release (project) | at most 1 ns | 0.399 ns | ss_cold | schematic, CI 30c3fb8 | met |
| wwl_edge (project) | at most 0.5 ns | 0.1213 ns | ss_cold | schematic, CI 30c3fb8 | met |
| wwl_release (project) | at most 1 ns | 0.363 ns | ss_cold | schematic, CI 30c3fb8 | met |
| read_level_block_data (project) | at most 30 mV | 20.13 mV | ss_cold | schematic, CI 30c3fb8 | met |
| read_level_block_rise (project) | at most 30 mV | 21.59 mV | ss_cold | schematic, CI 30c3fb8 | met |
| vref_power_up (project) | at most 2500 ns | 268 ns | ss_cold | schematic, CI 30c3fb8 | met |
| ladder_resistance (project) | at least 150 kOhm and at most 300 kOhm | 197.2 kOhm | ff_hot | schematic, CI 30c3fb8 | met |
| decoder_one_hot (project) | at most 0 | 0  | tt | schematic, CI 30c3fb8 | met |
| precharge_restore (project) | at most 2 ns | 0.8501 ns | sf_cold | schematic (column leaves), CI 30c3fb8 | met |
| ref_tracking (project) | at most 1 mV | 0.069 mV | fs_hot | schematic (column leaves), CI 30c3fb8 | met |
| wbl_rise (project) | at most 0.5 ns | 0.1709 ns | sf_cold | schematic, CI 30c3fb8 | met |
| wbl_fall (project) | at most 0.5 ns | 0.09024 ns | ss_cold | schematic, CI 30c3fb8 | met |
| pre_release (project) | at most 0.5 ns | 0.2024 ns | ss_cold | schematic, CI 30c3fb8 | met |
| pre_edge (project) | at most 0.5 ns | 0.25 ns | ss_cold | schematic, CI 30c3fb8 | met |
| sae_edge (project) | at most 0.5 ns | 0.2737 ns | sf_cold | schematic, CI 30c3fb8 | met |

The first landing's margin figures, on one column of the schematic (CI 41d15f0): read_margin 359.3 mV,
half_margin_zero 141.5 mV, half_margin_one 215.8 mV. On sixteen extracted columns the worst of 480
columns a corner is 338.2 mV, 137.2 mV and 209.8 mV (CI 30c3fb8; 381.9, 146.7 and 229.2 mV in CI 0669cca,
whose searches took five reads of 1 and four of 0 and so bracketed finer; each is a bound from below); the read margin is now the CREF window's width,
RBL(0) - RBL(1) - (vx0 - vx1), with each read's offset at its own common mode (see the design notes).

At the eight crossings of the supply, temperature and passive ranges that the five corners leave out,
each block's shortest bench and the whole macro's checkerboard on the extracted columns pass every row:
232 of 232 entries (`doc/crossings.md`, from `make crossings` on 58cab70 with the crossings' changes
uncommitted, 2026-12-25); two blocks were mended on the way (the read level's decap resistors, the sense
bench's input load), see the design notes.

The drawn column (`signoff/column.toml`): DRC clean in KLayout and Magic, LVS matched in netgen, 614.74 um2,
and read access on the extracted column alone, driven by the macro's own row drivers, read level and
reference with the other fifteen columns as loads: 5.32 ns at ss_cold against 10 ns (stretch 6 ns). Both
planted faults of the circuit and layout are caught: a via left out of RBL in the layout script (lvs,
`column.toml`) and a lengthened sense-amplifier tail (row sense_time, `kiskadee.toml`). So are the two
that came with the model and the sequencer: the write device changed to the low-Vt PMOS in the cell and
drawn under the low-Vt implant, which LVS cannot see, drops the model's retention at ff_hot to 0.064 us
(row retention_model_floor), and a sequencer that records a failure at K_PIN above only fails logic_bench.
In CI 30c3fb8 `signoff run` ended SIGNOFF PASS on `column.toml` and SIGNOFF OPEN on `kiskadee.toml`, where
every miss is on the pending list, with the goal and all three faults of `kiskadee.toml` passed.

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
corner through signoff's header and netlists: DC sweeps and AC runs of the storage node with the drivers at
idle, writes through the real drivers with a tap step of the reference, 60 reads of one row against its
stored level with the other rows at 1, at the checkerboard and at 0, and `.noise` of the sense amplifier.
It fits the parameters (`model/fit.py`), writes them to `model_params.json` in its run folder, and prints
the retention at K_PIN with every write bitline opposite its data, as the transistor bench `retention`
takes it. Rows retention_model and the goal model_retention_error_pct compare the two at ff_hot, and the
project rows retention_model_floor and retention_model_corners hold the model's retention to the
specification's 5 us at every corner. The fits' misfits are rows too.

`python3 -m model.screen --params PARAMS.json --pause-us P --tap-low L --tap-high H` prints the sequencer's
two results for each column as the model predicts them, and `make model-table` runs the bench at the five
corners and writes the failing taps of every bit class against the pause to `doc/model-taps.md`.
`model/export_sv.py` writes the parameters for the sequencer's behavioural bench
(`logic/tb/macro_params.svh`).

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
pause (at least 128 clocks, above t_VREF), reads every row and compares Q with the data written. Each
column keeps the first failing tap above K_PIN and the first below; a failure at K_PIN counts on both sides,
and 16 means no failure. At the end TAP returns to K_PIN and busy stays high 128 more clocks.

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
couple and read by the model's equations (`logic/tb/equations.svh`, one function for each of
`model/equations.py`) with the parameters of the model run at tt, leak by their write bitline's level, and
whose VREF settles through its RC. It plants weak bits that fail above, below and at K_PIN, and in one
column on both sides, computes their expected taps by its own path, and checks every column's codes, the
pin timing, busy, done and the final tap. The reset test fails on any unknown output. The stock flow
(`make logic-flow`, bench `logic_flow`, `logic/flow/config.mk` and `constraint.sdc`) routes the sequencer
at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate and prints the
routing and design-rule violations and the worst setup and hold slack from its own reports.

On transistors, `make screen-transistor` runs the sequencer in Icarus inside ngspice (d_cosim,
`benches/screen/screen.py` around the wrapper `benches/screen/screen_top.sv`) against the whole macro on
the extracted columns at tt, through dac bridges with 100 ps edges and the 200 Ohm pin impedance and adc
bridges from Q, one ngspice run a pass and tap window, and prints each column's two results beside the
model's prediction for the same pause and taps. Its record, `doc/screen-run.md`, is from a 0.512 us pause
over taps 12 to 15 in all four passes and taps 0 to 4 in passes 0 and 2: around K_PIN no column fails,
on transistors and in the model alike; at the low taps every stored 1 fails at tap 2 and below on
transistors and only at tap 0 in the model, a disagreement that stays open (`model_low_taps` in
`signoff/pending`).

## Pins

The macro is the subcircuit `kiskadee` in `cells/kiskadee.spice`, with its ports in this order:
`VDD VSS WE WA0..WA3 D0..D15 RE RA0..RA3 PRE SAE TAP0..TAP3 Q0..Q15`.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| WE | in | while WE = 1, WWL[WA] is driven to 0 and row WA takes D |
| WA[3:0] | in | write row address, stable while WE = 1 |
| D[15:0] | in | write data, driven onto the write bitlines at all times; static from PRE falling to t_latch after SAE |
| RE | in | while RE = 1, RWL[RA] falls from VDD to V_RL |
| RA[3:0] | in | read row address |
| PRE | in | PRE = 1 holds every RBL at VDD and samples VREF onto each column's C_REF |
| SAE | in | the rising edge fires the sixteen sense amplifiers; SAE = 0 resets them, and Q holds |
| TAP[3:0] | in | VREF = (0.50 + 0.03 k) VDD for code k; normal reads use K_PIN = 13 |
| Q[15:0] | out | read data, valid t_SA after SAE; undefined from power-up until t_PU has passed and a read is done |

Each input's capacitance at tt, the charge its 200 Ohm source sends into the pin as it rises, over the
swing (`signoff sim signoff/kiskadee.toml pin_caps --corner tt` at commit 5acd98e, on the extracted
columns):

| pin | input capacitance |
|---|---|
| WE, RE | 28.9 fF each (the enable of a decoder's sixteen gates) |
| WA0, WA2 and RA0, RA2 | 5.3 fF each |
| WA1, WA3 and RA1, RA3 | 5.9 fF each |
| D0 to D15 | 1.9 fF each |
| PRE, SAE | 2.9 fF each (the input stage of the line buffer) |
| TAP0, TAP1, TAP2, TAP3 | 5.4, 5.9, 5.4 and 5.7 fF |

## Timing

Every time is at the pins and lives in `benches/timing.spice`, which every bench reads.

| constant | value | meaning |
|---|---|---|
| t_cycle | 10 ns | read or write cycle used by the benches |
| t_pre_re | 0.5 ns | PRE falling to RE rising, at least |
| t_RE_SAE | 4 ns | RE rising to SAE rising |
| t_latch | 1.5 ns | SAE rising to RE falling; RE falls then to end the charge-back current |
| t_re_pre | 1 ns | RE falling to PRE rising, at least (at ss_cold the read wordline rises back 0.40 ns after RE falls: row rwl_release, blk_rwl_driver on the schematic, CI 21ad411) |
| t_su | 1 ns | D and WA setup before WE rises |
| t_we | 5 ns | WE pulse |
| t_hold | 1 ns | D and WA hold after WE falls (at ss_cold the far-end WWL closes 0.36 ns after WE falls: row wwl_release, blk_wwl_driver on the schematic, CI 21ad411; row pin_timing) |
| K_PIN | 13 | tap for normal reads (0.89 VDD) |
| t_VREF | 477 ns | VREF settling after a full-scale tap change at ss_cold (476.5 ns); 176 ns for one step (blk_tap_mux on the schematic with stand-in samplers for the columns, `signoff sim signoff/kiskadee.toml blk_tap_mux` at the five corners on 5acd98e), 268 ns from power-up (row vref_power_up, CI 21ad411) |
| t_PU | 2.5 us | supply at its level to the first read: the read level is up within 1.8 us at sf_cold (row read_level_start, CI 21ad411, schematic), VREF within 268 ns |

A read: PRE falls, RE rises t_pre_re later, SAE rises t_RE_SAE after RE, RE falls t_latch after SAE, and
PRE rises t_re_pre after that. Q is sampled after SAE and holds while SAE is low. A write: D and WA are set
t_su before WE rises and held t_hold after it falls.

## Commands

This project needs `signoff`, the sign-off command installed on the machine, ngspice (with its XSPICE
d_cosim and the Icarus bridge for the transistor run), Icarus Verilog, Yosys, OpenROAD and the stock
OpenROAD flow at `$FLOW_HOME`, and the kit under `$PDK_ROOT`; `make layout` needs a Python with the klayout
module (`$PYTHON_EXE`), and the tests and plots need pytest and matplotlib (`requirements.txt`). Only a run that ends SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on the pending list.

Run the main job, the whole macro writing the checkerboard and its inverse and reading them back at tt:

    make checkerboard

Pass the tests, as CI does (own tests, the drawn column, then `signoff run` on every configuration in
`signoff/`, the bench time table and the pending list):

    make ci

`.ci/run` installs what the project uses and then calls `make ci`. Other targets: `make netlists` types out
the generated netlists and benches, `make layout` draws the column into `build/gds/column.gds`,
`make layout-png` also pictures it as `doc/column_layout.png`, `make unit` runs the tests of the
measurement scripts and of the model, `make logic-sim` runs the sequencer's bench and reset test in Icarus,
`make logic-flow` runs the sequencer through the stock flow into `build/logic_flow`, `make model-table`
writes the model's failing taps at the five corners to `doc/model-taps.md`, `make screen-transistor` runs
the sequencer on the transistor-level macro through d_cosim and records the result in `doc/screen-run.md`
(outside CI), `make plots` draws the datasheet's curves from a finished sign-off run, `make crossings` runs each block's shortest bench and the checkerboard at the
crossings of the supply and temperature ranges (outside CI; its table is `doc/crossings.md`), and
`signoff sim signoff/kiskadee.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `column`, `array` and `kiskadee` are typed out by `cells/gen_levels.py`, `ref_ladder` by `cells/gen_ref_ladder.py` and `tap_mux` by `cells/gen_tap_mux.py` |
| `layout/` | `column.py`, the klayout.db script that draws the column, and `sense_amp.py`, the sense amplifier's placement that it imports |
| `benches/` | plain ngspice decks; the whole-macro decks are typed out by `benches/gen_benches.py` from `benches/timing.spice`; `benches/retention.py` and `benches/model.py` are command benches; `benches/screen/` holds the transistor run of the sequencer; `benches/post/` holds the measurement scripts; `benches/blocks/` holds the block benches; `benches/crossings/` the configuration of the crossings run |
| `signoff/` | `kiskadee.toml`, the macro's sign-off configuration, `column.toml`, the drawn column's, their locked limits, and `pending`, the open items |
| `model/` | the Python retention and margin model: equations, block-run decks, fit, retention, the screen's prediction, the failing-tap table and the parameter export for the logic bench |
| `logic/` | the retention-screen sequencer, its bench, behavioural macro and reset test in `logic/tb/`, and its flow configuration and figures in `logic/flow/` |
| `scripts/` | the bench time table, the crossings table and the datasheet's plots |
| `tests/` | tests of the measurement scripts, the model, the flow figures and the plots, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves, the design review, the review table, the design notes, the attempts on open rows, the crossings table, the model's failing-tap table and the transistor run of the screen |

## Open items

`signoff/pending` is the one list of what is open; CI prints it. It holds:

- rows missed on the extracted columns: read_level_data and read_level_rise (with every other bit at 1,
  unselected rows feed a steady current into the falling bitlines, which drops across the read-level
  rail, the driver and the wordline), and read_energy (6.60 pJ at tt against 6 pJ: the sense amplifiers'
  internal nodes swing rail to rail every read on the drawn wiring); their attempts are in `doc/attempts/`;
- CI's time, at the 150 CPU-minutes it must stay within: 152.9 in CI 6094239, 150.7 in CI 0fe3370 and
  141.7 in CI 30c3fb8 on the same decks (see CPU time per bench, and the attempts in `doc/attempts/ci_cpu_time.md`);
- the margin bench's offset resolution: each column's offset is bracketed to 32 mV for a stored 0, and
  for a stored 1 to 48 mV at 27 and 105 C and 52 mV at -40 C, when every aim lands, not the 2 mV first
  aimed at, since each re-read of the
  sixteen-column array costs about 450 Newton iterations against CI's CPU budget, and every margin printed
  is the bracket's worse end, a bound from below;
- the model's read of a 1 at the lowest taps, two taps better than the transistor run of the screen
  (`doc/screen-run.md`);
- the cases mended at the crossings with the kit's low or high passives, which a project row cannot hold
  (a row's `at` sets deck parameters, not the resistor and capacitor corner); `make crossings` holds them;
- one tool item: signoff labels the macro benches' netlist "schematic" although each run's `cells.spice`
  holds the column extracted by Magic.

The transistor run of the screen (`make screen-transistor`) is outside CI: its six runs took 16243 CPU
seconds, about 4.5 CPU-hours, at tt. Its last record is `doc/screen-run.md`.

## CPU time per bench

CI 0fe3370 (`.ci/run` on a clean clone of commit 0fe3370 with an empty HOME) took 23.4
minutes on this machine's eight cores and 150.7 CPU-minutes (user and system time of `.ci/run` and all it
started, from `/usr/bin/time`), against the 150 CPU-minutes that CI must stay within; this is open
(`ci_cpu_time` in `signoff/pending`); CI 6094239, the last run, took 152.9 and 24.5 minutes. CI 30c3fb8,
on the same decks, took 141.7 CPU-minutes and 23.0
minutes: the host's speed on the day moves CI's CPU time by about a tenth (the benches of CI f2b0423 that
are unchanged since ran 5 to 21 % slower than in CI 30c3fb8), so CI now lies at the budget, not safely
within it. The table gives the wall seconds of each bench's runs in CI 0fe3370, read by `make times`
(`scripts/run_times.py`) from "Total elapsed time" in each ngspice log, or from the wall time that the
logic's commands print; signoff ran eight at once, one ngspice thread each, and the flow on two threads.
The faults' reruns (43 s) and the column's configuration (about 2 minutes) are not in the table.

| bench | runs | seconds | seconds a run |
|---|---|---|---|
| margin | 150 | 4715 | 31.4 |
| array_rw | 5 | 1489 | 297.9 |
| retention | 2 | 635 | 317.5 |
| read_energy | 5 | 421 | 84.2 |
| blk_sense_amp | 37 | 363 | 9.8 |
| model | 5 | 317 | 63.4 |
| logic_flow | 1 | 208 | 208.3 |
| pin_timing | 2 | 163 | 81.4 |
| read_access | 1 | 111 | 111.0 |
| blk_decoder4 | 5 | 77 | 15.4 |
| blk_control_buffer | 5 | 37 | 7.4 |
| blk_tap_mux | 5 | 35 | 7.0 |
| write | 1 | 35 | 34.6 |
| blk_read_level_loop | 5 | 27 | 5.5 |
| logic_sim | 1 | 19 | 19.4 |
| blk_rwl_driver | 5 | 15 | 3.0 |
| blk_read_level | 5 | 14 | 2.9 |
| blk_wwl_driver | 5 | 14 | 2.8 |
| cell | 9 | 13 | 1.4 |
| column_caps | 5 | 11 | 2.2 |
| blk_ref_sample | 5 | 7 | 1.4 |
| taps | 5 | 6 | 1.1 |
| blk_wbl_driver | 5 | 2 | 0.4 |
| blk_precharge | 5 | 1 | 0.2 |
| blk_ref_ladder | 5 | 1 | 0.2 |
| all | 284 | 8735 | |

The margin runs are 54 % of the table's total: 150 locked runs (30 samples at five corners) of the sixteen-column array,
each two writes, two reads at K_PIN, two search re-reads of 0 and two of 1, or three of 1 at -40 C. In CI
0669cca array_rw's runs took 818 s each, because the control block that writes column 0's waveforms ran
the transient and batch mode then ran the deck's `.tran` again; the block now ends with `quit`.
