Design review
=============

The plan was reviewed twice before and during the first cut. The first round found F1 to F10, and the
plan was fixed before any circuit. The second round, also done by reading the plan alone, found R1 to R3,
and each was then tried on the first-cut circuits where a circuit existed. A review of the drawn column,
the margin and energy benches, the model and the sequencer found M1 to M4, and a review of the plan for
the later stages found N1 to N5, of which N1 and N2 bear on the read's energy and are repaired here. A
mismatch run of the whole macro found P1, a run of the read energy with every output rising P2, a reading
of the pin times P3, and KLayout's DRC with a deck that holds the implants' enclosure rule P4. Severity is
high where the macro fails a binding row, medium where a figure or test is wrong, and low where only a
budget moves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - A 0 written through the PMOS write device sits near its threshold (0.9 to 1.25 V), so a read
       wordline at VSS turns the read device on and a 0 reads as 1.
     - High
     - The selected read wordline falls to a tracked level V_RL from ``read_level``, centred between the
       0-off and 1-on limits; the read device is 0.5 um long.
     - Bench ``cell``, rows cell_window, cell_zero_off, cell_one_on, weak_zero_sf; checkerboard.
   * - F2
     - The kit's sf and fs labels run the other way, so no corner held the weakest 0 read by the fastest
       NMOS.
     - Medium
     - Corners sf_cold and fs_hot; the weak-0 row runs at sf across both temperature and supply ends.
     - Rows weak_zero_sf, retention_fs_hot.
   * - F3
     - Unselected cells storing 1 charge RBL back through the selected cell for as long as RWL is low.
     - High
     - RE falls t_latch after SAE; the energy bench reads all 256 bits at 1.
     - Row read_energy; figure read_energy.rwl_rise_mv.
   * - F4
     - Sense-input kickback lands on a floating RBL but a stiff VREF.
     - High
     - Each column samples VREF onto its own C_REF, so both inputs float; the offset is found in situ.
     - Bench ``margin``; figure blk_sense_amp.kick_mv.
   * - F5
     - The locked margin row passes while the 0-side half-margin at the pinned tap is small.
     - High
     - Both half-margins are rows of their own with the signed offset.
     - Rows half_margin_zero, half_margin_one.
   * - F6
     - VREF settles over hundreds of ns, mid taps pass only in subthreshold at ss_cold, and the strobe
       was referred to an inner edge.
     - Medium
     - Low-Vt tap gates, t_VREF stated, all timing at the pins.
     - Figures blk_tap_mux.t_vref_step_ns and t_vref_full_ns; the sequencer's bench when built.
   * - F7
     - D or WA changing as WE falls reaches the row before its far-end WWL closes.
     - High
     - Setup and hold around WE in the timing include; WBL-RBL coupling in the column's wire loads.
     - Row pin_timing at ss_cold and ff_hot.
   * - F8
     - A minimum-length write device leaks nanoamperes at hot corners.
     - High
     - The write device is 0.35 um long, chosen from the measured off-current.
     - Figure cell.ioff_pa; rows retention, retention_fs_hot.
   * - F9
     - Whole-macro runs and mismatch samples did not fit CI.
     - Medium
     - A CPU budget per bench; the margin bench runs on the array without decoders.
     - CPU table in the README.
   * - F10
     - Doubling pauses read retention up to 50% low, which breaks the model's 25% agreement.
     - Medium
     - Staggered writes, one read per row, a coarse ladder and a fine ladder of ratio 1.05.
     - Bench ``retention``.
   * - R1
     - The screen's sequencer sets no D for the pause, so after a checkerboard with row 15 last, half the
       cells see their own data on WBL and are never stressed; a weak cell passes the screen.
     - High
     - The sequencer must drive D from a programmed value during the pause and run each pattern with D
       all 0 and all 1. The transistor retention bench already holds every WBL opposite its data.
     - Row logic_bench (bench ``logic_sim``): the behavioural macro leaks each cell by its WBL's level.
   * - R2
     - ``read_level`` has no feedback, so its rail rises with the number of 1s read; holding 30 mV would
       cost more bias than the energy row allows.
     - High
     - Partly. The decap first grew from 2 to 6 pF, which met the 1-side half-margin at ss_cold. Then
       ``read_level`` became a regulator: a low-Vt PMOS pair compares the rail, sensed at a port of
       its own, with the replica level and drives an NMOS sink, with a pull-up for a resting current and
       200 Ohm in series with most of the decap for phase margin. Its cases were worked at the worst
       corners: tail headroom at 1.62 V, phase margin from no load to 400 uA, power-up from 0 V. The
       bitlines' charge no longer moves the rail, and the read costs 5.54 pJ at tt. In the whole macro
       with every other bit at 1, unselected rows feed the falling bitlines a steady current, and the
       far-end RWL still differs by 73 mV between ones and zeros at ff_hot and 81 mV at fs_hot.
     - Rows read_level_data and read_level_rise (pending, on ``read_energy``), read_level_phase_margin
       and read_level_start (on ``blk_read_level_loop``), read_energy.
   * - R3
     - One first failing tap per column cannot report a sweep that fails on both sides of K_PIN.
     - Medium
     - The sequencer must record two results per column, the first failing tap above K_PIN and the first
       below, each with a code for no failure, counting a failure at K_PIN in both.
     - Row logic_bench with weak bits on both sides of K_PIN; planted fault ``screen_one_side``.
   * - M1
     - The read energy's miss was put down to the sense amplifiers' drawn wiring, but all the extracted
       wiring adds only 0.74 pJ; the amplifiers' devices (2.52 pJ), the line buffers (1.13 pJ) and the
       read level's 26 uA (0.47 pJ) set the read.
     - High
     - The core takes one supply per group of blocks and the energy bench prints each group; the sense
       amplifier is sized to its offset row, the read level's tail cut, the selected read wordline
       released from the SAE line, the line buffers tapered.
     - Row read_energy; the split printed by ``read_energy`` and held to energy_pj by
       ``tests/test_energy.py``.
   * - M2
     - The read margin printed was the CREF window, in which offsets of one sign at both common modes
       cancel (760.9 mV printed where the swing less the larger offset is 758.2 mV).
     - Medium
     - read_margin is the smaller of the window and the swing less the larger offset.
     - Row read_margin; ``tests/test_margin.py`` with both offsets at +20 mV and at -20 mV.
   * - M3
     - Two of the six transistor runs of the screen came from an older working copy.
     - Medium
     - The record writer refuses a run whose sequencer hash is missing or differs from the committed
       file's; every run is made again on the committed sequencer.
     - ``tests/test_screen_record.py`` (mixed and missing hashes fail); ``doc/screen-run.md``.
   * - M4
     - An unknown Q on a column before a real failure left X in that column's screen result.
     - Medium
     - The sequencer passes only a bit equal to the data; the transistor harness turns an undecided Q
       into the wrong bit.
     - Row logic_bench, with an unknown Q injected before a failure on two columns.
   * - N1
     - With the wordline released one t_SA after SAE, charge-back still costs about 0.86 pJ and the PRE
       and SAE lines about 0.97 pJ whatever their buffers, so a 4.5 pJ budget cannot be met.
     - Medium
     - The budget is 5 pJ with charge-back at 0.85 pJ and the lines at 0.9 pJ; the rest comes from the
       sense amplifier and its tail and reset gates on the lines.
     - Row read_energy and the split of ``read_energy``.
   * - N2
     - Halving every branch of the read level halves the pull-up too, and its start-up at sf_cold grows
       from 1.8 to about 3.6 us against 2.5 us.
     - High
     - Only the amplifier's tail is cut; the pull-up keeps its 4.3 uA.
     - Rows read_level_start, read_level_phase_margin.
   * - P1
     - A chip whose read level stands 45 mV high reads two 1s as 0 at ss_cold with D at 0.
     - High
     - Read level's mirror degenerated and low-Vt, pair widened: its sigma halves.
     - Rows read_ones_errors, read_ones_window, margin_read_errors.
   * - P2
     - The read energy row took a repeated read; a read whose outputs all rise costs 6.73 pJ at tt.
     - High
     - energy_pj takes the worse read; the row is listed as unmet.
     - Row read_energy; ``tests/test_energy.py``.
   * - P3
     - Q was given as valid t_SA after the SAE pin, but 0.97 ns is the amplifier alone on its schematic.
     - Medium
     - t_SA is no pin time; Q is taken 4.5 ns after SAE.
     - Row checkerboard (array_rw samples there).
   * - P4
     - The sense amplifier's p-taps ran to the column's sides with their psdm: 0 um of enclosure where
       psd.5a and psd.5b ask 0.125 um.
     - High
     - The taps stop 0.18 um inside each side; psdm still runs side to side.
     - ``tests/test_implants.py`` on the drawn column.
