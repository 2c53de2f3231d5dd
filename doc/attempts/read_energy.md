# read_energy

The locked row asks for at most 6 pJ per 16-bit read at tt, with all 256 bits at 1 (`read_energy` bench,
`energy_pj`: the supply's charge over the read cycle of ones times VDD, plus what every pin source sends
into its pin). It was met on the schematic with estimated wire loads (5.54 pJ from VDD alone, CI run of
41d15f0). On the extracted column it is missed.

| attempt | change | energy_pj at tt | run |
|---|---|---|---|
| 1 | PRE and SAE buffered from VDD, every pin source counted; schematic column without wire loads | 5.86 pJ (5.75 from VDD, 0.11 from the pins) | `signoff sim signoff/kiskadee.toml read_energy --corner tt --schematic` |
| 2 | as 1, on the extracted column | 6.60 pJ (6.49 from VDD) | `signoff sim signoff/kiskadee.toml read_energy --corner tt` |
| 3 | as 2, the read decoder's enable cut by SAE_LINE two inverters late, so the selected read wordline lets go about 0.5 ns after the strobe | 6.33 pJ (6.22 from VDD) | trial run on a copy of the deck of attempt 2; not kept |

Where the supply's 6.49 pJ of attempt 2 goes, from the supply's charge over half-nanosecond stretches of
the read cycle (trial run of the same deck): PRE falling 0.39 pJ; RE rising and the bitlines developing
0.80 pJ; SAE high, the sixteen sense amplifiers deciding, and unselected rows at 1 feeding the falling
bitlines, 1.98 pJ; RE falling 0.49 pJ; PRE rising, the bitlines' precharge, 1.13 pJ; SAE falling, the
sense amplifiers' reset, 1.66 pJ. The sense amplifiers' internal nodes, which swing rail to rail every
read and carry the common-centroid layout's wiring, take about 3 pJ of it. Cutting the wordline after the
strobe (attempt 3) saves 0.27 pJ; the rest needs a smaller sense amplifier, whose offset (6.5 mV sigma at
tt, 30 samples) has room under the 13 mV row, drawn again with shorter internal wiring.
