Design review
=============

The plan was reviewed twice before and during the first cut. The first round found F1 to F10, and the
plan was fixed before any circuit. The second round, also done by reading the plan alone, found R1 to R3,
and each was then tried on the first-cut circuits where a circuit existed. Severity is high where the
macro fails a binding row, medium where a figure or test is wrong, and low where only a budget moves.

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
