# half_margin_one

The row asks for VREF - RBL(1) + offset of at least 100 mV at the pinned tap, worst of 30 fixed-seed
mismatch samples, at every corner. It is missed at ss_cold only. Each attempt was run as
`signoff sim signoff/kiskadee.toml margin --corner ss_cold` (30 samples, schematic).

| attempt | change | worst half-margin at ss_cold | samples under 100 mV |
|---|---|---|---|
| 1 | strobe t_RE_SAE = 3 ns, K_PIN = 13, read device 0.6/0.5 | 16.6 mV (sample 16) | 6 |
| 2 | as 1, read device 1.2/1.0 (four times the area, same W/L) | -41.6 mV (sample 16) | 30 |
| 3 | as 1, strobe t_RE_SAE = 4 ns | 58.3 mV (sample 16) | 1 |
| 4 | as 3, read_level decap 2 pF to 6 pF (twelve 16 um MIM plates) | 220.6 mV (sample 24) | 0 |

Attempt 4 is the design now, and the row is met at ss_cold. At ss_cold the selected read device has
about 0.2 V of overdrive, so in attempts 1 to 3 its own threshold mismatch and the rise of the read-level
rail together spread RBL(1) at the strobe from 1.22 to 1.45 V (attempt 1); the idle read level moved by
only 16 mV between the best and the worst sample. The longer device of attempt 2 is slower (higher
threshold, more drain capacitance on the bitline), which outweighed its smaller spread. With 6 pF on the
rail (attempt 4) RBL(1) at the strobe lies between 1.12 and 1.25 V over the same 30 seeds.
