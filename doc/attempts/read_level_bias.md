# read_level_bias

The read level's share of the read at tt is held to 0.3 pJ, about 16 uA from VDD. It drew 26.1 uA
(0.47 pJ over the read cycle of ones), 17 uA of it in the error amplifier's tail. Each attempt below was
judged by the rows that bear on the read level: read_level_phase_margin, read_level_start,
read_level_block_data and read_level_block_rise at the five corners, and the phase margin at the
crossing ss_cold_rc_low (ss, 1.62 V, -40 C, low passives). All figures are on the schematic; the block
figures come from `signoff sim signoff/kiskadee.toml blk_read_level_loop blk_read_level --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot` on trial netlists, and "DC at fs_hot" is an operating point of the
read level alone with 400 uA drawn from the rail (rise of the rail over no load).

| attempt | change from the design before | I(VDD) at tt | e_cycle at tt | worst margin | worst block data / rise | crossing margin | DC at fs_hot |
|---|---|---|---|---|---|---|---|
| 0 | design before: tail 8 units, PB branch 4 units, pull-up 2 units, 2.75 kOhm in series | 26.1 uA | 0.469 pJ | 54.4 deg, sf_cold | 20.1 / 21.6 mV, ss_cold | 50.3 deg | 96.5 mV |
| 1 | tail 3 units | 15.5 uA | 0.280 pJ | 41.5 deg, sf_cold | 34.2 / 32.6 mV, ss_cold | not run | not run |
| 2 | as 1, with an adaptive tail: a 0.42 um copy of the sink mirrors its current into the tail | 15.8 uA | 0.346 pJ | 43.2 deg, sf_cold | 34.8 / 33.6 mV, ss_cold | not run | not run |
| 3 | PB branch 2 units, tail 7, pull-up 4 (the same 4.3 uA), adaptive copy 1 um | 16.3 uA | 0.440 pJ | 44.8 deg, sf_cold | 29.1 / 28.3 mV, ss_cold | not run | not run |
| A | as 3 without the adaptive tail | 15.6 uA | 0.281 pJ | 43.7 deg, sf_cold | 29.9 / 29.5 mV, ss_cold | not run | not run |
| B | as A, series resistors l = 2.4 um | 15.6 uA | 0.281 pJ | 46.6 deg, sf_cold | 27.4 / 27.3 mV, ss_cold | 44.9 deg | 114 mV |
| C | as B, input pair w = 2 | 15.6 uA | 0.281 pJ | 47.9 deg, sf_cold | 30.2 / 29.6 mV, ss_cold | not run | 114 mV |
| E | as B, mirror l = 0.5 | 15.6 uA | 0.281 pJ | 37.4 deg, sf_cold | 25.6 / 24.5 mV, ss_cold | not run | not run |
| F | as B, mirror w = 2 | 15.6 uA | 0.281 pJ | 50.7 deg, sf_cold | 23.6 / 24.0 mV, ss_cold | 47.7 deg | 116 mV |
| H | as F, input pair l = 1 | 15.6 uA | 0.281 pJ | 33.2 deg, ff_hot | 34.1 / 35.7 mV, ff_hot | not run | 59 mV |
| I | as F, input pair l = 0.6 | 15.6 uA | 0.281 pJ | 46.9 deg, sf_cold | 22.8 / 22.7 mV, ss_cold | 43.2 deg | 92 mV |
| I' | as F, input pair l = 0.55 | not run | not run | 48.8 deg, sf_cold | 23.1 / 23.2 mV, ss_cold | 45.3 deg | 102 mV |
| J | as I, series resistors l = 3 um | 15.6 uA | 0.281 pJ | 49.7 deg, sf_cold | 21.2 / 21.0 mV, ss_cold | 46.7 deg | 92 mV |
| K | as F, input pair l = 0.65, series resistors l = 3.4 um | 15.6 uA | 0.281 pJ | 48.2 deg, sf_cold | 24.3 / 22.9 mV, tt | 46.6 deg | not run |

K is the design now. The pull-up keeps its 4.3 uA, and read_level_start is 1898 ns at sf_cold (1802 ns
before). Its quiescent current, 15.6 uA at tt, was also taken from a 6 us power-up transient of the read
level alone (trial deck), which agrees with blk_read_level's idle figure.

What each step showed:

- Cutting the tail (1, 2) moves the loop's unity gain down towards the series-resistor zero, and at
  ss_cold the sink's gate takes longer to follow the row's current: in attempt 2 the rail's part of the
  block rise at the strobe was 22 mV against 9 mV before (trial run with the rail and the driver output
  printed at the strobe).
- The adaptive tail (2, 3) helped the margin at large loads but not at 25 uA, and its current grows
  with the load: the read of ones cost 0.35 and 0.44 pJ against 0.3. At ss_cold it added only about
  1 uA by the strobe.
- Halving the PB branch gives back 1.07 uA to spend on the tail, and the pull-up gets four units of
  the new, half-sized unit so that the power-up time stays the same.
- A longer series resistor lowers the zero to where the smaller tail puts the unity gain at light
  loads (A to B, I to J). It also lowered the block data and rise at ss_cold.
- With the smaller tail the mirror diode D2 sat 50 mV lower than before, so the mirror's two drains
  were further apart; a w = 2 mirror (F) puts D2 back at its old level and takes capacitance off D2
  and Y, which gave 4 degrees at sf_cold.
- At fs_hot with 400 uA the sink's gate Y is near 1 V and the tail node T only 0.1 V above it, so the
  input device on Y leaves saturation and the loop's gain there falls. In the whole macro at fs_hot,
  B gave read_level_data 88.7 mV and read_level_rise 88.4 mV, F 90.6 and 90.2 mV, against 81.5 and
  85.6 mV before (`signoff sim signoff/kiskadee.toml read_energy --corner fs_hot`). A longer input pair
  lifts T: l = 1 (H) halved the DC rise but cost 15 degrees; l = 0.6 with the 3 um series resistors
  (J) brings the DC rise under that of the design before and keeps 45 degrees at the crossing. In the
  macro at fs_hot J gave 82.1 and 79.4 mV, K 79.3 and 75.6 mV.

Whole-macro rows of the read level (read_energy bench, schematic with the extracted column), the design
before against K, each from `signoff sim signoff/kiskadee.toml read_energy --corner tt,ff_hot,fs_hot`
on a clean copy of the project's last commit with only `cells/read_level.spice` changed:

| corner | read_level_data before | read_level_data K | read_level_rise before | read_level_rise K | energy_pj before | energy_pj K |
|---|---|---|---|---|---|---|
| tt | 32.7 mV | 23.6 mV | 36.5 mV | 26.9 mV | 6.60 pJ | 6.34 pJ |
| ff_hot | 71.2 mV | 61.1 mV | 70.4 mV | 57.9 mV | 10.61 pJ | 10.54 pJ |
| fs_hot | 81.5 mV | 79.3 mV | 85.6 mV | 75.6 mV | 9.16 pJ | 8.85 pJ |

Both rows are now met at tt and still missed at ff_hot and fs_hot (30 mV); ss_cold and sf_cold were not
run on the macro.
