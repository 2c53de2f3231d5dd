# read_energy

The locked row asks for at most 6 pJ per 16-bit read at tt, with all 256 bits at 1 (`read_energy` bench,
`energy_pj`). It was met on the schematic with estimated wire loads (5.54 pJ from VDD alone, CI run of
41d15f0), missed on the extracted columns in attempts 2 and 3, and met from attempt 4 on while energy_pj
was the repeated read of ones. From d2c494b on, energy_pj is the worse of that read and a read of ones
after a read of zeros, in which every Q rises into its 10 fF load: 6.73 pJ at tt on the circuits of
CI 89603af (5.65 pJ for the repeated read), so the row is missed and listed. Attempts 6 to 8 below
worked on that figure.

| attempt | change | energy_pj at tt | run |
|---|---|---|---|
| 1 | PRE and SAE buffered from VDD, every pin source counted; schematic column without wire loads | 5.86 pJ (5.75 from VDD, 0.11 from the pins) | `signoff sim signoff/kiskadee.toml read_energy --corner tt --schematic` |
| 2 | as 1, on the extracted column | 6.60 pJ (6.49 from VDD) | `signoff sim signoff/kiskadee.toml read_energy --corner tt` |
| 3 | as 2, the read decoder's enable cut by SAE_LINE two inverters late, so the selected read wordline lets go about 0.5 ns after the strobe | 6.33 pJ (6.22 from VDD) | trial run on a copy of the deck of attempt 2; not kept |
| 4 | sense amplifier sized to its offset row (1/0.6 pair, 0.84/0.3 latch), its rail on its own pin; the selected read wordline released from the SAE line through a delay that tracks t_SA (`rwl_release`); the read level's amplifier tail cut; the PRE and SAE line buffers tapered; the bench's read of ones taken as the second of two, so every Q starts at 1 | 5.26 pJ (toggle_energy_pj, the first read with every Q rising, 6.35 pJ); not kept, as the offsets at the stored-0 common mode outgrew the margin search | `signoff sim signoff/kiskadee.toml read_energy --corner tt`, working copy of d4e231d |
| 5 | as 4, pair and cross-coupled NMOS 1.5 um wide | 5.65 pJ (toggle_energy_pj 6.74 pJ) | CI 90ddc04 |

The cause first written for attempt 2, the sense amplifiers' drawn wiring at about 3 pJ, was wrong. All
the extracted wiring together adds 0.74 pJ (attempt 2 against attempt 1), and each amplifier's internal
wiring is 23 fF. With every block on its own supply the read of attempt 2 split into the sixteen sense
amplifiers 2.52 pJ (device capacitance of the 2.5/0.5 pair and the 2/0.4 and 2/0.3 latch), charge-back
from idle rows 1.09 pJ, the SAE and PRE line buffers 1.13 pJ, precharge 0.60 pJ, the read level's 26 uA
0.47 pJ and the rest 0.8 pJ.

## Attempt 5 by block

The bench feeds each group of blocks from its own source (`kiskadee_core`) and prints each group's energy
beside energy_pj. The split at tt on the extracted columns, CI 90ddc04:

| group | blocks | energy |
|---|---|---|
| sense | the sixteen sense amplifiers | 1.92 pJ |
| lines | PRE and SAE line buffers and their lines, the release delay | 1.24 pJ |
| rows | write and read wordline drivers, with the charge that idle rows feed back through their read wordlines | 1.16 pJ |
| column | precharge, reference samplers, the cells' wells | 0.84 pJ |
| level | the read level | 0.28 pJ |
| ref | ladder and tap multiplexer | 0.15 pJ |
| decode | write, read and tap decoders | 0.04 pJ |
| write | write bitline drivers | 0.00 pJ |
| pins | every pin source | 0.02 pJ |
| all | | 5.65 pJ |

The lines and the row drivers stay above the 0.9 and 0.85 pJ of the plan's budget; the lines' own
capacitance (the PRE and SAE gates of sixteen columns and their extracted wire) and the charge-back up to
the strobe, which the release cannot reach, set them.

## Sense amplifier sizes

Energy per decision of one amplifier, its supply charge times VDD over one SAE cycle at tt on the
schematic, with the stimulus, samplers, 19.4 fF of input wire and 10 fF Q load of
`benches/blocks/sense_amp.sp` and the amplifier on a supply of its own (trial deck, not kept). A 1 after a
0 charges the Q load, a repeated 1 does not, and the mean is of a 1 after a 0 and a 0 after a 1.

| sizes, W/L in um: tail, pair, latch NMOS, latch PMOS, Q buffer P/N | 1 after 0 | repeated 1 | 0 after 1 | mean | SAE |
|---|---|---|---|---|---|
| 1/0.5, 2.5/0.5, 2/0.4, 2/0.3, 1.26/0.64 (before) | 175 fJ | 118 fJ | 143 fJ | 158 fJ | 17.4 fJ |
| 0.5/0.5, 1.25/0.5, 1/0.4, 1/0.3, 1.26/0.64 | 120 fJ | 64 fJ | 88 fJ | 104 fJ | 11.7 fJ |
| 0.5/0.5, 1/0.5, 1/0.4, 1/0.3, 1.26/0.64 | 116 fJ | 59 fJ | 83 fJ | 99 fJ | 11.7 fJ |
| 0.42/0.5, 1/0.5, 1/0.4, 1/0.3, 1.26/0.64 | 115 fJ | 58 fJ | 83 fJ | 99 fJ | 10.9 fJ |
| 0.5/0.5, 0.84/0.6, 0.84/0.3, 0.84/0.3, 1.26/0.64 | 109 fJ | 52 fJ | 76 fJ | 93 fJ | 11.7 fJ |
| 0.5/0.5, 1/0.6, 0.84/0.3, 0.84/0.3, 0.84/0.42 (first cut: stored-0 offsets outgrew the margin search) | 108 fJ | 55 fJ | 76 fJ | 92 fJ | 11.7 fJ |
| 0.5/0.5, 1.5/0.6, 1.5/0.3, 0.84/0.3, 0.84/0.42 (kept) | 128 fJ | 76 fJ | 97 fJ | 112.5 fJ | 11.7 fJ |
| every StrongARM device at its smallest, 0.84/0.42 buffer (floor, not usable) | 91 fJ | 34 fJ | 59 fJ | 75 fJ | 8.0 fJ |

The first cut on `blk_sense_amp` (schematic, `signoff sim signoff/kiskadee.toml blk_sense_amp -j 2`)
gave sense_offset_sigma 9.77 mV over 30 samples at tt and 11.64 mV with both inputs near 1.72 V
(`--at vref_level=1.72`); the kept sizes give 6.50 and 7.30 mV, sense_time 0.973 ns worst (ss_cold),
sense_kick 3.88 mV worst (ff_hot), sense_kick_sf_hot 3.77 mV and sense_kick_fs_cold 3.59 mV. With a
1.26 um pair and the 1.5 um cross-coupled NMOS the sigma near 1.72 V was 8.07 mV at 107.1 fJ.

## The worse read

Timeline of the read in which every Q rises, at tt on the extracted columns (trial copy of the
`read_energy` deck of d2c494b with more nodes saved): a 1 bitline falls from 1.80 V to the idle rows'
charge-back floor, 0.99 V, about 3.1 ns after RE; from then until the wordline lets go, 1.6 ns after SAE,
the idle rows feed the selected cells about 150 uA, which takes about 0.95 pJ of the rows group's 1.18
pJ. The sense amplifiers' reset takes 1.5 pJ, SAE's rising edge 0.66 pJ (about 200 fF of line, half of it
the drawn column's own SAE wire), and the sixteen outputs that rise about 1.08 pJ, of which their 10 fF
loads take 0.52 pJ.

Attempts 6 to 8 let the selected wordline go before the strobe, once a replica of a stored 1 has swung
its own bitline: one read device (0.6/0.5, gate at VDD) on a replica bitline with a MIM capacitor, its
source on a replica wordline that falls to V_RL with the read, and a detector that pulls HOLD low, which
a third NMOS in the release gate's NAND turns into REN falling. With the wordline let go while the 1
bitlines sit above the floor, the selected and idle cells stay off and each bitline holds its level for
the strobe. In attempts 7 and 8 the replica wordline's inverters (four, then two) were 0.42/0.84 um, its
pull-down an nfet_01v8_lvt 1/0.15 to V_RL and its pull-up 0.42/0.15; the replica bitline's precharge
0.42/0.15 from a local inverter on PRE; the detector a 0.84/0.15 PMOS on the replica bitline (in attempt
8 in series with a 0.84/0.15 PMOS on SAE) into a node that a 0.42/0.15 NMOS on PRE clears, then a
0.84/0.42 inverter to HOLD; the release gate's third input 1.5/0.15 NMOS and 1/0.15 PMOS.

| attempt | change | worse read at tt | other figures | run |
|---|---|---|---|---|
| 6 | replica driven from RE through five inverters; static detector, a 1/0.15 PMOS on the replica bitline against a 0.42/2 NMOS | 6.39 pJ (3.8 um MIM), 6.09 pJ (3 um), 6.03 pJ (2.5 um) | the detector draws current from its trip until PRE, with the replica bitline near V_RL; 0.15 to 0.19 pJ for the replica in all | trial copies of the tt deck, not kept |
| 7 | replica driven from REN through three inverters and let go with the row; dynamic detector that PRE clears and a 0.84/0.15 PMOS on the replica bitline sets | 5.74 pJ (2 um MIM) to 5.85 pJ (3 um); 5.79 pJ (2.5 um) with a 0.1 ns step | the 1 bitline held 0.56 V below VDD at tt, 0.44 V at ff_hot (CREF 193 mV above it); at ss_cold and sf_cold the row went 4.9 to 5.0 ns after RE, while the amplifiers decide | trial copies of the decks at tt, ff_hot, fs_hot, sf_cold, ss_cold, not kept |
| 8 | as 7, with a PMOS on SAE in series with the detector's, so that it sets only before the strobe (a block read_replica, 2.5 um MIM, not committed) | 5.96 pJ (repeated read 4.83 pJ) | the row goes 1.6 ns before the strobe at tt, 2.8 ns at ff_hot, 2.5 ns at fs_hot, and after it at the cold corners as before; the far-end RWL stands 44 to 51 mV above the idle level where the row goes at tt and 113 to 115 mV at fs_hot, against 34.9 and 68.5 mV at the strobe before (read_level_rise), and the read-level rows taken as REN falls print 96.8 mV at tt (rise) and 88.8 mV (data, 20.6 mV and met before) | `signoff sim signoff/kiskadee.toml read_energy --corner tt,ss_cold,sf_cold,ff_hot,fs_hot -j 5` on a working copy of d2c494b; left out |

Attempt 8 meets 6 pJ, but it ends the bitlines' development 1.2 to 2.2 ns after RE, while the read level
is still recovering from the row's fall and the onset of the read current (V_RL 22 to 28 mV above idle at
tt, 76 to 84 mV at fs_hot). Taken where the bitlines stop, the listed read-level rows grow by far more
than a tenth, and read_level_data at tt, met now, would be missed. At tt the far-end RWL comes back to
about 35 mV above idle only 2.6 ns after RE, and a release 2.4 to 2.8 ns after RE cost 6.06 pJ in attempt
7's trials (3.25 and 3.5 um MIM); at fs_hot the replica lets go earlier still. The change is left out,
and the row stands listed at 6.73 pJ, the best figure of the kept circuit.
