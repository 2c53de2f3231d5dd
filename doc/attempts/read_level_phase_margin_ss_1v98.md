# read_level_phase_margin_ss_1v98

The row holds the read level's phase margin to the locked 45 degrees at the ss process, 1.98 V and
-40 C, a crossing of supply and temperature that the five corners leave out (bench
`blk_read_level_loop`, from no load to 400 uA, on the schematic). Before the read level's tail was cut
it was met there (the crossings table of 58cab70); with the cut tail the margin falls as the load grows
and the loop's unity gain rises (130.9 MHz and 58.1 degrees at 25 uA, 374.6 MHz and 43.5 degrees at
400 uA).

| attempt | change | phase margin at ss, 1.98 V, -40 C | worst elsewhere | run |
|---|---|---|---|---|
| 1 | the read level as in the design now: tail 7 units, pull-up 4, series resistors 3.4 um long | 43.49 deg at 400 uA | 48.21 deg at sf_cold; 46.6 deg at ss, 1.62 V, -40 C with low passives | `make crossings` on a clone of 7dd7fec; `signoff sim signoff/kiskadee.toml blk_read_level_loop --corner ss_cold --at vdd=1.98` |
| 2 | as 1, series resistors 4.4 um long | not run | 43.26 deg at ss_cold | trial run of blk_read_level_loop at the five corners |
| 3 | as 1, series resistors 2.6 um long | 47.57 deg | 42.44 deg at ss, 1.62 V, -40 C with low passives, 44.84 deg at tt with low passives | trial runs at the five corners and the eight crossings |
| 4 | for the level's matching: pair 8 um wide, mirror low-Vt with 19 kOhm degeneration bypassed by 0.2 pF, VB decoupled by 0.8 pF, series resistors 2.6 um long | 45.35 deg at 400 uA | 49.97 deg at ss_cold; 45.35 deg at the eight crossings, ss, 1.98 V, -40 C being the worst | trial runs of blk_read_level_loop at the five corners and of the crossings configuration at the eight crossings |

Attempt 4 is the design now, and the row is met: 45.35 degrees in CI 89603af, and 48.4 degrees at ss,
1.62 V, -40 C with low passives (`make crossings` on 89603af, all 240 entries passing). The wider pair
raises the loop's gain, and with it the margin at middle loads (54.7 against 50.1 degrees at sf_cold with
50 uA), so the shorter series resistors no longer cost the light-load crossings what they cost in attempt
3.
