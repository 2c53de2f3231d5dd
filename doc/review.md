# Review table

Status of each finding of the plan's design review (F1 to F10), of the second review (R1 to R3), of
the review of the first landing (L1 to L5), of the review of the second and third landings (M1 to M4),
of the review of the later stages (N1 and N2, which bear on the read's energy) and of a mismatch run of the whole macro (P1). "Shown" means the named bench or row ran and gave the figure
quoted, with the run named and its netlist; figures are at nominal devices unless a sample count is given. F1 to F10 and
R1 to R3, with their failing cases and fixes, are in the project's Design review; L1 to L5 come from the
review of the first landing, and each row below states its failing case in short.

| finding | shown by | status |
|---|---|---|
| F1, a stored 0 turns its read device on | bench `cell` (rows cell_window, cell_zero_off, cell_one_on, weak_zero_sf); checkerboard and margin rows | shown: the selected RWL falls to V_RL from `read_level`; off margin 72.6 mV and on margin 110.1 mV at sf_cold, window 452 mV at sf_cold (CI 89603af, schematic) |
| F2, skew labels | corners sf_cold and fs_hot; rows weak_zero_sf (sf at -40 and 105 C, 1.62 and 1.98 V) and retention_fs_hot | shown for weak_zero_sf; retention_fs_hot as the retention bench gives it |
| F3, charge-back is a DC current | bench `read_energy` (all 256 bits at 1; then row 0 at zeros), its `rwl_rise_mv` and `rwl_data_mv`; `rwl_release` ends the selected read wordline once SAE_LINE has passed a delay that tracks t_SA (row rwl_hold_after_sense) | energy shown (the worse read 6.73 pJ at tt against 6 pJ, the repeated read 5.65 pJ, CI 89603af, extracted columns; read_energy listed); the far-end RWL stands 34.9 mV above the idle level at tt and 51.9 mV at ff_hot against the plan's 30 mV (CI 89603af), open (R2, rows read_level_rise and read_level_data) |
| F4, lopsided kickback | `ref_sample` in every column with C_REF drawn as a replica of the bitline; margin bench takes the offset in situ on the floating nodes; `blk_sense_amp` prints `kick_mv` on the column's extracted input wire | shown (CI 21ad411): kick 4.97 mV at worst (ff_hot, row sense_kick, schematic leaves with the extracted wire); C_REF/C_RBL 1.02 to 1.06 over the five corners on the extracted column (row cref_tracking) |
| F5, the locked margin row hides the failing side | rows half_margin_zero and half_margin_one (30 samples, every corner) | rows run in CI; figures in the README |
| F6, VREF settling, dead zone, strobe edge | low-Vt tap gates; `blk_tap_mux` prints t_vref_step_ns and t_vref_full_ns; all timing referred to the pins | shown for the mux (every tap conducts at ss_cold; 176 ns one step, 477 ns full scale at ss_cold); the sequencer waits at least 128 clocks (512 ns at 250 MHz) after every tap change and holds busy 128 clocks after restoring K_PIN, and its bench's macro settles VREF through the model's RC |
| F7, pin timing corrupted writes | bench `pin_timing`: address and data change at the write hold limit; row pin_timing at ss_cold and ff_hot; a VSS shield track between WBL and RBL in the drawn column | shown (CI 21ad411, extracted columns): 0 bit errors at ss_cold and ff_hot |
| F8, leakage budget | bench `cell` prints ioff_pa; MW length 0.35 um chosen from it | shown: 6.5 pA at ff_hot, 17 pA at fs_hot |
| F9, CI did not fit | CPU time per bench in the README; the margin bench reads the sixteen-column array with compact re-reads, two to three a side, the reads of 1 by the deck's temperature | not met: CI 89603af took 262.5 CPU-minutes against 150 (40.9 minutes on 8 cores) on a host on which unchanged benches ran about 1.7 times slower than in CI 0fe3370 (150.7); listed as ci_cpu_time (`doc/attempts/ci_cpu_time.md`) |
| F10, retention resolution | bench `retention`: staggered writes, write bitlines opposite, coarse ladder then a fine ladder of ratio 1.05; a failure outside the ladder fails the bench | bench in place; figure in the README |
| R1, D undefined during the screen's pause | the retention bench drives every WBL opposite its data; the sequencer `logic/kiskadee_screen.sv` drives D from the pause value through the pause and the reads and runs the checkerboard and its inverse each at D all 0 and all 1; row logic_bench (`logic_sim`), whose behavioural macro leaks each cell by its WBL's level with the model's equations | shown in the CI run (figures in the README): the bench checks D during every pause and read, and planted weak bits that fail only with their WBL opposite |
| R2, read_level cannot hold V_RL | `read_level` now regulates its rail (error amplifier on the sensed rail, NMOS sink); rows read_level_data and read_level_rise on `read_energy`, read_level_phase_margin and read_level_start on `blk_read_level_loop` | still open and listed: the bitlines' charge no longer moves the rail (6 mV of data dependence at ff_hot in `blk_read_level`), phase margin 54.35 degrees or more at every corner from no load to 400 uA (CI 21ad411), power-up under 2.5 us; in the whole macro the steady current of unselected rows at 1 leaves 71 mV of data dependence at ff_hot and 81 mV at fs_hot on the extracted columns (CI 21ad411) (161 mV at ff_hot before, trial run) |
| R3, one first failing tap per column | the sequencer records for each column the first failing tap above K_PIN and the first below, 16 for none, a failure at K_PIN counting in both; row logic_bench with planted weak bits above, below and at K_PIN and one column failing on both sides; planted fault screen_one_side (a failure at K_PIN recorded above only) | shown in the CI run: logic_bench 0 failures, and the planted fault caught by logic_bench |
| L1, the sense amplifier's block bench could not finish | `blk_sense_amp` takes every time from `benches/timing.spice` (edge times reach the control block through sources), strobes both inputs on the wire that the column's extraction puts on RBL and CREF (19.4 fF each), bisects the offset over +-160 mV in nine reads; `benches/post/sense.py` fails a search that does not bracket; rows sense_time, sense_kick, sense_offset and sense_offset_sigma | shown in CI (schematic, figures in the README): t_SA, kick and offset at the five corners, the offset's sigma over 30 samples at tt, and the kick at two crossings; the planted fault tail_length fails sense_time |
| L2, the read energy left out the pins | PRE and SAE buffered inside the macro from VDD (`cells/control_buffer.spice`, two inverters a line); `read_energy` integrates the charge of the supply and of every pin source | shown at tt in the CI run (figures in the README): every pin's energy is printed; RE's driver is the largest pin term (0.09 pJ at tt, `signoff sim ... read_energy --corner tt` on the extracted columns) |
| L3, mismatch sampled one sense amplifier and one cell | `margin` reads all sixteen columns of the array and searches each column's offset in situ at both common modes by re-reading row 0 with its VREF forced; the worst column of each sample is printed; rows read_margin, half_margin_zero and half_margin_one judge 30 samples at five corners | shown by the CI run (figures in the README); the first landing's one-column figures stand beside the new ones in the design notes |
| L4, read access held worst data on 14 of 15 other rows | `read_access` (and the column's `column_read`, the same deck) fills all sixteen rows with the read data before each read | shown: 5.32 ns at ss_cold on the extracted columns (`signoff sim signoff/kiskadee.toml read_access --corner ss_cold`) |
| L5, the taps bench skipped the pins and the decoder | `taps` drives TAP[3:0] at the pins through the tap decoder and the multiplexer, one code a step | shown at all five corners (`signoff sim ... taps`): no reversal, worst step error 0.31 % at fs_hot |
| M1, the read energy's miss put down to the wrong cause | `read_energy` feeds each group of blocks from its own source (`kiskadee_core`) and prints each group's energy beside energy_pj; `tests/test_energy.py` holds that the groups and pins sum to energy_pj and fails on a missing group | shown in CI 90ddc04 (extracted columns): the repeated read of ones 5.65 pJ at tt; sense amplifiers 1.92 pJ, lines 1.24, row drivers with charge-back 1.16, precharge and samplers 0.84, read level 0.28, reference 0.15, decoders 0.04, pins 0.02; energy_pj now takes the read whose outputs all rise, 6.73 pJ at tt (CI 89603af), missed and listed |
| M2, the read margin could exceed its own definition | `benches/post/margin.py` prints read_margin as min(RBL(0) - RBL(1) - (vx0 - vx1), RBL(0) - RBL(1) - max(abs(vx0), abs(vx1))); `tests/test_margin.py` with both offsets at +20 mV and at -20 mV, and the larger offset on either side | shown: the tests pass, and row read_margin in CI 89603af gives 130.3 mV at ss_cold, sample 13, against 100 mV |
| M3, two screen runs from an older working copy | the record writer refuses a run whose sequencer hash is missing or differs between folders or from the committed file (`tests/test_screen_record.py`, mixed and missing hashes fail) | shown: the tests pass, and all six runs were made again on the committed sequencer (`make screen-transistor` on a clean clone of 90ddc04, SHA-256 f7e3e353 in every run folder, `doc/screen-run.md`): around K_PIN no column fails and no bit was undecided; at taps 2 to 0 every stored 1 fails, as before |
| M4, an undecided Q corrupted a column's screen result | the sequencer passes only a bit equal to the data written; the transistor harness turns an undecided Q into the wrong bit; the logic bench injects an unknown Q before a real failure on two columns | shown: row logic_bench, 0 failures in CI 90ddc04 (6 failures on the same bench with the former sequencer, working copy) |
| N1, the 4.5 pJ budget had two floors under it | budget of 5 pJ with charge-back at 0.85 pJ and the lines at 0.9 pJ; the split of `read_energy` | shown in CI 90ddc04 (extracted columns): the repeated read of ones 5.65 pJ at tt, over the 5 pJ aimed at; the lines with their buffers take 1.24 pJ and the row drivers with charge-back 1.16 pJ, above their 0.9 and 0.85 pJ budgets, the sense amplifiers 1.92 pJ against 1.4 pJ, since their offset at the stored-0 common mode needed the 1.5 um pair and cross-coupled NMOS |
| N2, halving the read level's bias breaks its start-up | only the amplifier's tail is cut; the pull-up keeps its 4.3 uA; rows read_level_start and read_level_phase_margin | shown in CI 89603af (schematic): read_level_start 1904 ns at sf_cold against 2500 ns, phase margin 49.97 degrees or more at the five corners and 45.35 degrees at the crossing ss, 1.98 V, -40 C (row read_level_phase_margin_ss_1v98); the read level draws 15.6 uA at tt |
| P1, a chip whose read level stands high reads two 1s as 0 at the cold corners | bench `read_ones` (rows read_ones_errors, read_ones_window); margin reads with D opposite the data (row margin_read_errors) | shown in CI 89603af (extracted columns): no wrong bit, worst CREF - RBL(1) 62.8 mV at ss_cold, half-margin of a 1 103.9 mV |
