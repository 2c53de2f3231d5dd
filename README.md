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
row of the macro runs on sixteen C-extracted columns. The other blocks are schematics. The model, the screen
sequencer and the datasheet are not built yet (see Open items).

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

Every figure below comes from one CI run, `.ci/run` on a clean clone of commit 21ad411 with an empty HOME
on 2026-12-25 (named "CI 21ad411" below). The macro's rows run on sixteen C-extracted columns with every
other block as its schematic; block rows run on the block's schematic (the sense amplifier, precharge and
reference sampler are the column's leaves, simulated alone from their schematics). "Where" is the corner
of the worst figure over the row's corners; rows with samples take the worst of 30 fixed-seed mismatch
runs a corner, and the margin rows the worst of the sixteen columns in each. The margin figures are bounds
from below: each column's offset is taken at the worse end of its search bracket.

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0  | tt | extracted columns, CI 21ad411 | met |
| checkerboard | at most 0 | 0  | tt | extracted columns, CI 21ad411 | met |
| read_access | at most 10 ns | 5.323 ns | ss_cold | extracted columns, CI 21ad411 | met |
| read_access_stretch (stretch) | at most 6 ns | 5.323 ns | ss_cold | extracted columns, CI 21ad411 | met (stretch) |
| write_5ns | at most 0 | 0  | ss_cold | extracted columns, CI 21ad411 | met |
| retention | at least 5 us | 1686 us | ff_hot | extracted columns, CI 21ad411 | met |
| retention_stretch (stretch) | at least 20 us | 1686 us | ff_hot | extracted columns, CI 21ad411 | met (stretch) |
| read_margin | at least 100 mV | 381.9 mV | ss_cold sample 4 | extracted columns, CI 21ad411 | met |
| tap_monotonic | at most 0 | 0  | tt | extracted columns, CI 21ad411 | met |
| tap_steps | at most 25 % | 0.3051 % | fs_hot | extracted columns, CI 21ad411 | met |
| read_energy | at most 6 pJ | 6.6 pJ | tt | extracted columns, CI 21ad411 | missed, pending |
| read_level_phase_margin | at least 45 deg | 54.35 deg | sf_cold | schematic, CI 21ad411 | met |
| retention_model (stretch) | printed, gates nothing | none | ff_hot | the model is not built | pending, with the goal model_retention_error_pct |
| logic_bench | at most 0 | none | | CI 21ad411 | pending |
| logic_reset | at most 0 | none | | CI 21ad411 | pending |
| logic_routed | at most 0 | none | | CI 21ad411 | pending |
| logic_setup_slack | at least 0 ns | none | | CI 21ad411 | pending |
| logic_hold_slack | at least 0 ns | none | | CI 21ad411 | pending |
| cell_window (project) | at least 300 mV | 451.7 mV | sf_cold | schematic, CI 21ad411 | met |
| cell_zero_off (project) | at least 0 mV | 66.61 mV | sf_cold | schematic, CI 21ad411 | met |
| cell_one_on (project) | at least 0 mV | 115.8 mV | ss_cold | schematic, CI 21ad411 | met |
| weak_zero_sf (project) | at least 0 mV | 66.61 mV | sf_cold temp=-40 vdd=1.62 | schematic, CI 21ad411 | met |
| half_margin_zero (project) | at least 100 mV | 146.7 mV | sf_cold sample 20 | extracted columns, CI 21ad411 | met |
| half_margin_one (project) | at least 100 mV | 229.2 mV | ss_cold sample 4 | extracted columns, CI 21ad411 | met |
| pin_timing (project) | at most 0 | 0  | ss_cold | extracted columns, CI 21ad411 | met |
| read_level_data (project) | at most 30 mV | 81.46 mV | fs_hot | extracted columns, CI 21ad411 | missed, pending |
| read_level_rise (project) | at most 30 mV | 85.58 mV | fs_hot | extracted columns, CI 21ad411 | missed, pending |
| read_level_start (project) | at most 2500 ns | 1802 ns | sf_cold | schematic, CI 21ad411 | met |
| retention_fs_hot (project) | at least 5 us | 762.2 us | fs_hot | extracted columns, CI 21ad411 | met |
| sense_time (project) | at most 1.5 ns | 0.9186 ns | ss_cold | schematic (column leaves), CI 21ad411 | met |
| sense_kick (project) | at most 10 mV | 4.97 mV | ff_hot | schematic (column leaves), CI 21ad411 | met |
| sense_kick_sf_hot (project) | at most 10 mV | 4.877 mV | sf_cold temp=105 vdd=1.98 | schematic (column leaves), CI 21ad411 | met |
| sense_kick_fs_cold (project) | at most 10 mV | 4.575 mV | fs_hot temp=-40 vdd=1.62 | schematic (column leaves), CI 21ad411 | met |
| sense_offset (project) | at most 5 mV | 0.3125 mV | tt | schematic (column leaves), CI 21ad411 | met |
| sense_offset_sigma (project) | at most 13 mV | 5.406 mV | tt, sigma of 30 samples | schematic (column leaves), CI 21ad411 | met |
| cref_tracking (project) | at least 0.9 and at most 1.1 | 1.022  | ff_hot | extracted column, CI 21ad411 | met |
| rwl_delay (project) | at most 0.7 ns | 0.3348 ns | ss_cold | schematic, CI 21ad411 | met |
| rwl_release (project) | at most 1 ns | 0.399 ns | ss_cold | schematic, CI 21ad411 | met |
| wwl_edge (project) | at most 0.5 ns | 0.1213 ns | ss_cold | schematic, CI 21ad411 | met |
| wwl_release (project) | at most 1 ns | 0.363 ns | ss_cold | schematic, CI 21ad411 | met |
| read_level_block_data (project) | at most 30 mV | 20.13 mV | ss_cold | schematic, CI 21ad411 | met |
| read_level_block_rise (project) | at most 30 mV | 21.59 mV | ss_cold | schematic, CI 21ad411 | met |
| vref_power_up (project) | at most 2500 ns | 268 ns | ss_cold | schematic, CI 21ad411 | met |
| ladder_resistance (project) | at least 150 kOhm and at most 300 kOhm | 197.2 kOhm | ff_hot | schematic, CI 21ad411 | met |
| decoder_one_hot (project) | at most 0 | 0  | tt | schematic, CI 21ad411 | met |
| precharge_restore (project) | at most 2 ns | 0.8501 ns | sf_cold | schematic (column leaves), CI 21ad411 | met |
| ref_tracking (project) | at most 1 mV | 0.069 mV | fs_hot | schematic (column leaves), CI 21ad411 | met |
| wbl_rise (project) | at most 0.5 ns | 0.1709 ns | sf_cold | schematic, CI 21ad411 | met |
| wbl_fall (project) | at most 0.5 ns | 0.09024 ns | ss_cold | schematic, CI 21ad411 | met |
| pre_release (project) | at most 0.5 ns | 0.2024 ns | ss_cold | schematic, CI 21ad411 | met |
| pre_edge (project) | at most 0.5 ns | 0.25 ns | ss_cold | schematic, CI 21ad411 | met |
| sae_edge (project) | at most 0.5 ns | 0.2737 ns | sf_cold | schematic, CI 21ad411 | met |

The first landing's margin figures, on one column of the schematic (CI 41d15f0): read_margin 359.3 mV,
half_margin_zero 141.5 mV, half_margin_one 215.8 mV. On sixteen extracted columns the worst of 480
columns a corner is 381.9 mV, 146.7 mV and 229.2 mV; the read margin is now the CREF window's width,
RBL(0) - RBL(1) - (vx0 - vx1), with each read's offset at its own common mode (see the design notes).

At the eight crossings of the supply, temperature and passive ranges that the five corners leave out,
each block's shortest bench and the whole macro's checkerboard on the extracted columns pass every row:
232 of 232 entries (`doc/crossings.md`, from `make crossings` on 58cab70 with the crossings' changes
uncommitted, 2026-12-25); two blocks were mended on the way (the read level's decap resistors, the sense
bench's input load), see the design notes.

The drawn column (`signoff/column.toml`): DRC clean in KLayout and Magic, LVS matched in netgen, 614.74 um2,
and read access on the extracted column alone, driven by the macro's own row drivers, read level and
reference with the other fifteen columns as loads: 5.32 ns at ss_cold against 10 ns (stretch 6 ns). Both
planted faults are caught: a via left out of RBL in the layout script (lvs, `column.toml`) and a lengthened
sense-amplifier tail (row sense_time, `kiskadee.toml`). In CI 21ad411 `signoff run` ended SIGNOFF PASS on
`column.toml` and SIGNOFF OPEN on `kiskadee.toml`, where every miss is on the pending list.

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

This project needs `signoff`, the sign-off command installed on the machine, and ngspice; `make layout`
needs a Python with the klayout module (`$PYTHON_EXE`). Only a run that ends SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on the pending list.

Run the main job, the whole macro writing the checkerboard and its inverse and reading them back at tt:

    make checkerboard

Pass the tests, as CI does (own tests, the drawn column, then `signoff run` on every configuration in
`signoff/`, the bench time table and the pending list):

    make ci

`.ci/run` installs what the project uses and then calls `make ci`. Other targets: `make netlists` types out
the generated netlists and benches, `make layout` draws the column into `build/gds/column.gds`,
`make layout-png` also pictures it as `doc/column_layout.png`, `make unit` runs the tests of the
measurement scripts, `make crossings` runs each block's shortest bench and the checkerboard at the
crossings of the supply and temperature ranges (outside CI; its table is `doc/crossings.md`), and
`signoff sim signoff/kiskadee.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `column`, `array` and `kiskadee` are typed out by `cells/gen_levels.py`, `ref_ladder` by `cells/gen_ref_ladder.py` and `tap_mux` by `cells/gen_tap_mux.py` |
| `layout/` | `column.py`, the klayout.db script that draws the column, and `sense_amp.py`, the sense amplifier's placement that it imports |
| `benches/` | plain ngspice decks; the whole-macro decks are typed out by `benches/gen_benches.py` from `benches/timing.spice`; `benches/retention.py` is a command bench; `benches/post/` holds the measurement scripts; `benches/blocks/` holds the block benches; `benches/crossings/` the configuration of the crossings run |
| `signoff/` | `kiskadee.toml`, the macro's sign-off configuration, `column.toml`, the drawn column's, their locked limits, and `pending`, the open items |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the review table, the design notes, the attempts on open rows, the crossings table and the layout's picture |

## Open items

`signoff/pending` is the one list of what is open; CI prints it. It holds:

- rows missed on the extracted columns: read_level_data and read_level_rise (with every other bit at 1,
  unselected rows feed a steady current into the falling bitlines, which drops across the read-level
  rail, the driver and the wordline), and read_energy (6.60 pJ at tt against 6 pJ: the sense amplifiers'
  internal nodes swing rail to rail every read on the drawn wiring); their attempts are in `doc/attempts/`;
- rows with no bench yet: the five logic rows and the model's agreement;
- parts not built yet: the Python model, the retention-screen sequencer (with the rules of the second
  review: D driven from a programmed value during each pause with each pattern run at D all 0 and all 1,
  and two results per column on each side of K_PIN) and its OpenROAD flow and transistor run, the planted
  faults that wait for them (the circuit fault that moves a model figure, the logic fault), and the
  datasheet;
- CI's time: 254 CPU-minutes against 150 (see CPU time per bench);
- the cases mended at the crossings with the kit's low or high passives, which a project row cannot hold
  (a row's `at` sets deck parameters, not the resistor and capacitor corner); `make crossings` holds them;
- one tool item: signoff labels the macro benches' netlist "schematic" although each run's `cells.spice`
  holds the column extracted by Magic.

The offset search of the margin bench brackets each flip to a few mV (up to 16 mV accepted), not to the
2 mV first aimed at: each re-read of the sixteen-column array costs about 3.5 s of CPU, and the margins
printed are bounds from below, the worse end of each bracket.

## CPU time per bench

CI 21ad411 took 38.1 minutes on this machine's eight cores and 254 CPU-minutes (user and system time of
`.ci/run` and all it started, from `/usr/bin/time`), against the 150 CPU-minutes that CI must stay within;
this is open (`ci_cpu_time` in `signoff/pending`). The table gives the wall seconds of each bench's ngspice
runs in the same run, read from "Total elapsed time" in each run's log by `make times`
(`scripts/run_times.py`); signoff ran eight at once, one ngspice thread each, and a margin run takes about 70 s among eight
against 57 s alone (a trial run at tt of the deck with four more re-reads), since every device of the
array carries its own mismatch model card and the runs share the memory bus.

| bench | runs | ngspice seconds | seconds a run |
|---|---|---|---|
| margin | 150 | 10508 | 70.1 |
| array_rw | 5 | 2052 | 410.3 |
| retention | 2 | 932 | 466.2 |
| read_energy | 5 | 447 | 89.4 |
| blk_sense_amp | 37 | 365 | 9.9 |
| pin_timing | 2 | 214 | 106.8 |
| read_access | 1 | 144 | 143.6 |
| blk_decoder4 | 5 | 97 | 19.4 |
| blk_control_buffer | 5 | 50 | 10.0 |
| write | 1 | 47 | 46.8 |
| blk_tap_mux | 5 | 40 | 8.0 |
| blk_read_level_loop | 5 | 28 | 5.5 |
| blk_read_level | 5 | 16 | 3.3 |
| blk_wwl_driver | 5 | 15 | 2.9 |
| blk_rwl_driver | 5 | 14 | 2.8 |
| cell | 9 | 12 | 1.3 |
| column_caps | 5 | 11 | 2.1 |
| taps | 5 | 8 | 1.6 |
| blk_ref_sample | 5 | 8 | 1.6 |
| blk_wbl_driver | 5 | 2 | 0.5 |
| blk_precharge | 5 | 2 | 0.3 |
| blk_ref_ladder | 5 | 1 | 0.2 |
| all | 277 | 15011 | |

The margin runs are 70 % of it: 150 locked runs (30 samples at five corners) of the sixteen-column array,
each now two writes, two reads at K_PIN and nine compact re-reads (22 full cycles before). What is left
of the cut needs fewer samples than the locked 30, or a cheaper model of the array than every transistor.
