# read_ones

Rows read_ones_errors (wrong bits, at most 0) and read_ones_window (CREF - RBL(1) at SAE's edge at the
pin, worst of the 256 cells, at least 0 mV) hold the worst read of a 1 through the whole macro under
mismatch: every row of sixteen 1s written over 0s and read back with D at 0 and the other rows at 1, on
the extracted columns, at ss_cold and sf_cold, in the first four fixed-seed samples (bench
`read_ones`). Row margin_read_errors counts the wrong bits of the margin bench's ordinary reads in each
of its 150 runs.

## Baseline

The circuit of e1c68e9 with the benches of this change (`signoff sim signoff/kiskadee.toml read_ones
--corner ss_cold,sf_cold --samples 4` and `signoff sim signoff/kiskadee.toml margin --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30` on a copy):

| figure | ss_cold | sf_cold |
|---|---|---|
| read_ones wrong bits, sample 4 | 2 (rows 11 and 15, columns 2 and 14) | 2 |
| read_ones window, worst of the four samples | -55.0 mV (sample 4) | -49.7 mV (sample 4) |
| read level at the strobe, sample 4 against sample 1 | 0.672 against 0.628 V | 0.741 against 0.698 V |
| margin bench, worst half-margin of a 1 | 76.5 mV (sample 6) | 46.8 mV (sample 28) |

The margin bench with D opposite the data also gives read_margin 108.6 mV (ss_cold, sample 28) and a
worst half-margin of a 0 of 139.0 mV (sf_cold, sample 29); margin_read_errors is 0 in all 150 runs. With D
at the data, as the bench read before, CI 90ddc04 gave 134.4, 139.4 and 119.1 mV. With D at 1 the same
whole-macro sample 4 at ss_cold reads every bit right and its worst window is -25 mV (trial run of the
read_ones deck with D at 1).

## Attempts

| attempt | change | read_ones at ss_cold | read level's sigma (blk_read_level, 30 samples) | other rows | run |
|---|---|---|---|---|---|
| 1 | error amplifier's mirror low-Vt with about 19 kOhm of source degeneration bypassed by 0.2 pF, pair 8 um wide, VB decoupled by 0.8 pF, decap series resistors 2.6 um; XN1 at twice the current, so V_RL stands 22 mV (ss_cold) to 34 mV (fs_hot) lower | no wrong bit in 30 samples; worst window 156.1 mV | 9.3 to 10.4 mV at the five corners, from 15.9 to 20.9 mV | read_energy 5.89 against 5.65 pJ; read_level_rise at ss_cold 30.1 mV, over its 30 mV where it was met (24.6 mV) | trial run of 30 samples on a copy; `signoff run signoff/kiskadee.toml` on the working tree |
| 2 | as 1, XN1 at its former current, so V_RL stays where it was | no wrong bit in 30 samples; worst window 62.1 mV | 8.0 to 8.7 mV | read_energy 5.65 pJ; read_level_rise 34.9 mV at tt against 30.9, 26.4 mV at ss_cold, 51.9 and 68.5 mV at ff_hot and fs_hot against 53.0 and 69.9 | trial runs on a copy (30 samples of read_ones, read_energy at the five corners) |

In CI 89603af attempt 2 reads no bit wrong in read_ones or in any of the 150 margin runs; the worst
window is 62.8 mV (ss_cold, sample 4), the worst half-margin of a 1 103.9 mV (ss_cold, sample 13) and
read_margin 130.3 mV (ss_cold, sample 13). `make ones-sweep` on 89603af, 30 samples at each corner: no
wrong bit, worst window 61.6 mV (sf_cold, sample 6) and 62.1 mV (ss_cold, sample 6).

Attempt 2 is the design now: attempt 1's lower V_RL sends more current through the unselected rows at 1,
which costs read energy and raises the wordline at the strobe past a row's limit at a corner where it held.
The VB decoupling sets attempt 2's rise at tt. Trials at tt on attempt 2: no decoupling gave 25.3 mV but
about 45 degrees of phase margin at ff_hot; 0.05 pF gave 34.5 mV; 0.2 pF through 20 kOhm gave 32.1 mV with
43.0 and 44.3 degrees at the crossings ss, 1.98 V, -40 C and sf, 1.98 V, 105 C; 0.2 pF through 50 kOhm gave
29.2 mV with 42.7 degrees at ss, 1.62 V, -40 C with low passives and 44.1 degrees at sf, 1.98 V, 105 C. With 0.8 pF every crossing keeps 45.35
degrees or more.

Trials on the read level's block benches on the way: the degeneration alone (without its bypass) cost 4
degrees of phase margin; a pair of 8 by 1.3 um or 4 by 1.3 um left 13 to 45 degrees, since its longer
channel raises Y's resistance; a regular-Vt pair took the tail out of saturation at ss_cold; 28 um of
degeneration with a regular-Vt mirror put the pair's drain within 85 mV of its source at fs_hot, so V_RL
stood 87 mV under VB.
