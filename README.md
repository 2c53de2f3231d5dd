# Kiskadee-hold

Kiskadee-hold is a 16 x 16 gain-cell eDRAM macro on SKY130 (sky130A, sky130_fd_pr devices), the scratch
memory beside an accelerator's datapath, with a retention-screen test mode. Each bit is a 2T cell: a
pfet_01v8 write device and an nfet_01v8 read device whose source is its row's read wordline (RWL), a
row-based virtual ground. An idle RWL sits at VDD, so unselected cells add no leakage to a read; the
selected RWL falls to a tracked read level V_RL, set between the level a written 0 reaches and a stored 1,
so that a weak 0 stays off; a regulating loop holds V_RL while sixteen bitlines discharge into it. Every read compares the read bitline (RBL) against a reference sampled from a
16-tap res_high_po ladder, so each read is also a margin measurement at a chosen tap.

The macro is hand-written SPICE and works from 1.62 to 1.98 V and from -40 to 105 C. This release is the
first cut: every block exists as transistors and the whole macro writes and reads at every corner on the
schematic, with estimated wire loads. The model, the screen sequencer, the drawn column and the datasheet
are not built yet (see Open items).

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

RESULTS_TABLE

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

## Timing

Every time is at the pins and lives in `benches/timing.spice`, which every bench reads.

| constant | value | meaning |
|---|---|---|
| t_cycle | 10 ns | read or write cycle used by the benches |
| t_pre_re | 0.5 ns | PRE falling to RE rising, at least |
| t_RE_SAE | 4 ns | RE rising to SAE rising |
| t_latch | 1.5 ns | SAE rising to RE falling; RE falls then to end the charge-back current |
| t_re_pre | 1 ns | RE falling to PRE rising, at least (the RE-to-RWL delay at ss_cold is 0.33 ns) |
| t_su | 1 ns | D and WA setup before WE rises |
| t_we | 5 ns | WE pulse |
| t_hold | 1 ns | D and WA hold after WE falls (the far-end WWL closes 0.28 ns after WE at ss_cold) |
| K_PIN | 13 | tap for normal reads (0.89 VDD) |
| t_VREF | 477 ns | VREF settling after a full-scale tap change at ss_cold; 176 ns for one step, 268 ns from power-up |
| t_PU | 2.5 us | supply at its level to the first read: the read level is up within 1.8 us at the cold corners (row read_level_start), VREF within 268 ns |

A read: PRE falls, RE rises t_pre_re later, SAE rises t_RE_SAE after RE, RE falls t_latch after SAE, and
PRE rises t_re_pre after that. Q is sampled after SAE and holds while SAE is low. A write: D and WA are set
t_su before WE rises and held t_hold after it falls.

## Commands

This project needs `signoff`, the sign-off command installed on the machine, and ngspice. Only a run that
ends SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

Run the main job, the whole macro writing the checkerboard and its inverse and reading them back at tt:

    make checkerboard

Pass the tests, as CI does (own tests, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make ci

`.ci/run` installs what the project uses and then calls `make ci`. Other targets: `make netlists` types out
the generated netlists and benches, `make unit` runs the tests of the measurement scripts, and
`signoff sim signoff/kiskadee.toml BENCH --corner tt` runs one bench at one corner while designing.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block; `column`, `array` and `kiskadee` are typed out by `cells/gen_levels.py`, `ref_ladder` by `cells/gen_ref_ladder.py` and `tap_mux` by `cells/gen_tap_mux.py` |
| `benches/` | plain ngspice decks; the whole-macro decks are typed out by `benches/gen_benches.py` from `benches/timing.spice`; `benches/retention.py` is a command bench; `benches/post/` holds the measurement scripts; `benches/blocks/` holds the block benches |
| `signoff/` | `kiskadee.toml`, the sign-off configuration, its locked limits, and `pending`, the open items |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `docs/` | design notes and the review table; `doc/design_review.rst` holds the design review |

## Open items

OPEN_ITEMS

## CPU time per bench

CPU_TABLE
