# read_level_data

The row asks that the far-end read wordline of row 0 differ by at most 30 mV at the strobe between a
read of 16 ones (every other bit at 1) and a read of 16 zeros, at every corner, in the whole macro on
the schematic (`read_energy` bench, `rwl_data_mv`). The attempts are those of row read_level_rise, in
`doc/attempts/read_level_rise.md`, which shares the cause; the figures at ff_hot were:

| attempt | change | ones less zeros at ff_hot |
|---|---|---|
| 1 | open-loop read_level with 6 pF | 161.5 mV (trial run) |
| 2 | regulated sink (the design now) | 72.8 mV (`signoff sim signoff/kiskadee.toml read_energy --corner ff_hot`) |
| 3 | as 2, driver pull-downs 2 x 16 um | 56.2 mV (trial run) |
| 4 | as 3, 12 um sink | 45.3 mV (trial run; not kept, 44 degrees of phase margin at sf_cold) |
| 5 | as 2, the read level's amplifier tail cut to 15.6 uA with a longer input pair and series resistors, the selected wordline released from SAE (`rwl_release`) | 49.7 mV (`signoff sim ... read_energy` on c4823f2; 77.6 mV at fs_hot) |

With attempt 2 the row is met at tt (28.2 mV), ss_cold (18.3 mV) and sf_cold (23.1 mV) and missed at
ff_hot and fs_hot (80.8 mV). At ff_hot a read of zeros leaves the wordline 4.6 mV under the idle level; the
difference is the steady current that unselected rows at 1 feed into the falling bitlines.

With attempt 5 the row is met at tt (19.7 mV), ss_cold (13.8 mV) and sf_cold (17.2 mV) and missed at ff_hot
(49.7 mV) and fs_hot (77.6 mV), on the extracted columns (`signoff sim signoff/kiskadee.toml read_energy`
on c4823f2, its five corners). The release comes after the strobe, where the row reads the wordline, so it
cannot move this figure.

Not an attempt on this row: with the read level's mirror degenerated and its pair widened to halve its
mismatch, the row is met at tt (20.6 mV), ss_cold (14.8 mV) and sf_cold (19.5 mV) and missed at ff_hot
(44.0 mV) and fs_hot (75.7 mV) (CI 89603af, extracted columns).
