# half_margin_one

The row asks for VREF - RBL(1) + offset of at least 100 mV at the pinned tap, worst of 30 fixed-seed
mismatch samples, at every corner. It is missed at ss_cold only. Each attempt was run as
`signoff sim signoff/kiskadee.toml margin --corner ss_cold` (30 samples, schematic).

| attempt | change | worst half-margin at ss_cold | samples under 100 mV |
|---|---|---|---|
| 1 | strobe t_RE_SAE = 3 ns, K_PIN = 13, read device 0.6/0.5 | 16.6 mV (sample 16) | 6 |
| 2 | as 1, read device 1.2/1.0 (four times the area, same W/L) | -41.6 mV (sample 16) | 30 |
| 3 | as 1, strobe t_RE_SAE = 4 ns | 58.3 mV (sample 16) | 1 |

Attempt 3 is the design now. At ss_cold the selected read device has about 0.2 V of overdrive, so its
own threshold mismatch spreads RBL(1) at the strobe from 1.22 to 1.45 V across the samples of attempt 1,
column to column within one sample as much as between samples; the read level moved by only 16 mV
between the best and the worst sample. The longer device of attempt 2 is slower (its threshold is higher
and its drain loads the bitline more), which outweighs its smaller spread. A higher tap would eat the
other half-margin, whose worst is 142.6 mV in attempt 3. What is left to try is more read current at
ss_cold: a read level that holds during the read (second review R2) or a shorter read bitline.
