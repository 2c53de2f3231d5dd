# Reference and write path: design notes

Figures below are from schematic simulations of the block benches (`signoff sim signoff/kiskadee.toml blk_... --corner ...`) or, where marked, from a plain ngspice run of the taps deck.

## Tap gate leakage at fs_hot

Cause: the first tap gates used minimum low-Vt devices (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35). At fs_hot an off pfet_01v8_lvt of length 0.35 um still carries about 160 nA per um with its gate at VDD and its source 0.1 V below VDD, so the top taps leak onto VREF at code 0 and VREF leaks into the lower taps at code 15. A plain ngspice run of the taps deck at fs, 1.98 V, 105 C gave vref_0 11.7 mV high, vref_15 10.8 mV low and a worst step error of 10.5%. The same gate was also 26 kOhm at 0.55 VDD at ss_cold.

Fix: pfet_01v8_lvt 6/1 and nfet_01v8_lvt 4/0.15. The long PMOS leaks 3.9 nA at the same bias, and the gate is at most about 19 kOhm at ss_cold. The taps deck then gives a worst step error of 0.31% at fs_hot and no reversal at any corner.

## Supply value lost inside the taps loop

Cause: the taps deck kept the supply as a vector from its first operating point and set each select with `alter ... = $&supply`. Each `op` opens a new plot, so the vector was gone from the second code on, every `alter` failed, and all selects stayed low. VREF then floated on leakage to plausible levels (0.900, 0.925, 0.925 V at tt).

Fix: copy the supply into a shell variable (`set supply_volts`) before the loop. The repeated value at codes 1 and 2 shows as a reversal in the post script, so the figure would not have passed.

## Ladder noise check aborted

Cause: `.noise` needs an AC value on its input source, and the supply had none, so the analysis aborted and voided the run.

Fix: give the supply `ac 1`. The mid tap's noise then matches sqrt(4kTR) of its source resistance (27.1 nV/rtHz at tt).
