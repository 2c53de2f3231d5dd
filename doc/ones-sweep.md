# Reads of 1 under mismatch

Every row of sixteen 1s written over 0s and read back with D at 0 and the other rows at 1, through the whole macro on the extracted columns (bench read_ones), in each fixed-seed mismatch sample. CREF - RBL(1) is taken at SAE's edge at the pin, worst of the 256 cells.

Made by `make ones-sweep` (`signoff sim signoff/kiskadee.toml read_ones --corner ss_cold,sf_cold --samples 30`) on commit 89603af, 2026-12-27.

| corner | samples | samples with wrong bits | wrong bits | worst CREF - RBL(1) | highest read level at the strobe |
|---|---|---|---|---|---|
| sf_cold | 30 | 0 | 0 | 61.6 mV (sample 6) | 0.7152 V (sample 6) |
| ss_cold | 30 | 0 | 0 | 62.1 mV (sample 6) | 0.6431 V (sample 6) |
