# Design notes

Each design failure met while building the macro, with its cause and fix. Every figure comes from a
schematic simulation (signoff sim on the named bench and corner) unless the note says otherwise. Nothing
here comes from an extracted layout, because no block is drawn yet.

## Macro integration

### Whole-macro transients ran at 20 ps steps

Cause: the first decks asked for `.tran 20p`, and ngspice caps the internal step at the print step, so
the idle parts of every cycle ran at 20 ps. A 60 ns slice of array_rw took 44 s of analysis.
Fix: a 0.5 ns print step, so the step follows the truncation error; the same slice took 15 s, and
array_rw at tt takes about 4 CPU-minutes for 64 cycles.

### Reads of 1 failed at ss_cold

Cause: with the strobe 2 ns after RE and reads at tap 12, every 1 read back as 0 at ss_cold in
read_access and array_rw. At the strobe RBL(1) had fallen only to about VDD - 0.19 V, while VREF at tap
12 is VDD - 0.23 V. The read device has about 0.2 V of overdrive there, and the read-level rail rises
by about 65 mV while sixteen columns discharge into its 2 pF decap, which cuts the overdrive further.
A read device twice as wide (1.2 um) did not help in the margin bench (RBL(1) 1.439 V against
1.430 V at ss_cold), because the rail then rose further.
Fix: the strobe moved to t_RE_SAE = 3 ns and normal reads to K_PIN = 13. The margin bench at
nominal devices then gives half-margins of 158 and 124 mV at ss_cold and at least 135 mV elsewhere.
The rail's rise was the larger part: see the next note.

### The read-level rail starved the 1 reads at ss_cold

Cause: even with the 4 ns strobe, one of 30 mismatch samples at ss_cold left only 58 mV of 1-side
half-margin. Sixteen bitlines discharge into the read-level rail within about a nanosecond, and on a
2 pF decap the rail rose far enough to cut the selected read devices' small overdrive.
Fix: the decap grew to 6 pF (twelve 16 um MIM plates, placed over the row drivers and decoders). The
worst 1-side half-margin at ss_cold rose to 221 mV, and the far-end RWL's data dependence at ff_hot
fell from 178 to 38 mV (the block bench with a 5.5 ns RE pulse), still above the plan's 30 mV.
The attempts are recorded in `docs/attempts/half_margin_one.md`.

### Read-level bench read the wordline after it had closed

Cause: `benches/blocks/read_level.sp` held RE for a fixed 3.5 ns but sampled RWL at t_RE_SAE, so when
the strobe moved to 4 ns it sampled an idle wordline and printed -105 mV of data dependence.
Fix: the bench's RE pulse is t_RE_SAE + t_latch, as at the pins.

### Retention reads collapsed into one instant

Cause: the retention decks wrote their PWL times with five significant digits, so at 10 ms every read
edge landed on 1.0000e-02 s and all 256 bits read back as 1 at every pause.
Fix: every bench writes its times in ns to 0.1 ps.

### Offset search lost its bounds and reloaded the circuit

Cause: the margin bench first kept its bisection bounds in vectors, which vanish when `tran` opens a
new plot, so `alterparam` received an empty value; with `alterparam` and `reset` each step also
reloaded the whole circuit (66 s a sample).
Fix: the bounds live in shell variables, and each step changes the forcing source with `alter`, which
keeps the sample's mismatch draw without reloading (45 s a sample, the same offset to 0.01 mV).

### Retention runs took twenty minutes a corner

Cause: the retention decks ran with abstol 1e-14 and chgtol 1e-18, and the truncation error then kept the
step near a microsecond through milliseconds of idle array: 13.5 min for the coarse pass at ff_hot and
8 min for the fine pass, and CI ran the two hot corners one after the other.
Fix: the kit's default tolerances with a 20 us step cap. On the same fine ladder at ff_hot both settings
give the same last passing and first failing pauses (1556.9 and 1634.7 us), and the pass takes 2.7 min
instead of 8.

### Half-margin rows ran at tt alone

Cause: a row with samples and no corners list is judged at the typical corner only, so the first CI
run held half_margin_zero and half_margin_one at tt alone. Fix: both rows name all five corners, as
the locked read_margin row does, and share its 150 runs.

### Write bench measured the wrong cells

Cause: the first write bench took the far-column storage levels of rows 15 and 0 after the row-0 write,
before row 15 was written. Fix: each level is taken 1 ns after its own row's write ends.

## Row path

These notes cover the gain cell, the read level, the two wordline drivers and the decoder. Figures
come from the schematic block benches (`signoff sim signoff/kiskadee.toml blk_NAME --corner C`),
first cut, nominal devices unless a sample count is given.

### Read device threshold with body effect

Cause: the first band for V_RL was worked out with Vtn taken with the source at VSS (0.47 to 0.67 V).
MR's source sits on V_RL, so its threshold at 100 nA x W/L is 0.63 to 0.77 V across the corners
(the cell bench's `vtn`), and the band for V_RL is about 0.1 V lower than first estimated.

Fix: the cell bench measures Vtn with the source on the real V_RL, and read_level subtracts the Vgs
of an MR replica whose source is also at V_RL, so the body effect cancels.

### Centring V_RL in a window that shrinks to 0.45 V

Cause: a replica of V0 less one Vtn puts a stored 0 exactly at threshold, with no margin on either
side. The margin needed on the 0 side and on the 1 side is the same (0.15 V), and the window
VDD - V0 changes by a factor of 2.5 across the corners.

Fix: read_level splits VDD and the V0 replica with two equal res_high_po halves and subtracts Vtn
from the midpoint, so V_RL = (VDD + V0)/2 - Vtn and both margins come out near half the window
less 0.15 V at every corner. At sf_cold the cell bench gives 75 mV off margin and 107 mV on margin
(55 to 73 mV off margin over 3 mismatch samples).

### Sink gate at the cold corners

Cause: the output sink is a low-Vt PMOS follower from V_RL to VSS. At -40 C the low-Vt PMOS needs
0.6 to 0.65 V of Vsg at 100 nA per square, about the whole of V_RL, so its gate bias bottoms out
at VSS and a resistor-set bias current would collapse there.

Fix: the shift-down branch takes its current from a mirror of the replica current, and the
four-device loop (MR replica, low-Vt PMOS diode, low-Vt PMOS sink, MR replica follower) sets
V_RL equal to the branch node whatever the gate voltage. At the cold corners the currents fall,
which only moves V_RL by a few tens of mV.

### Rail rise with 16 ones at ff_hot

Cause: with 16 ones at ff_hot the 16 precharged read bitlines discharge into the row in under
1 ns, about 0.4 pC. The 2 pF MIM decap carries it before the sink follower, biased at a few uA,
can respond, so the far-end RWL stands 196 mV above the idle V_RL at the strobe (179 mV more than
with 16 zeros). The budget is 30 mV.

Fix: first none. A trial with 8 pF of MIM (four 32 x 32 um plates, more than the array's area)
gave 67 mV with ones and 25 mV of data dependence at ff_hot. The margin bench later showed that the
rise starved the 1 reads at ss_cold, and the decap became 6 pF (see Macro integration). The rise
still misses 30 mV, and the row stays listed.

### Static current at the hot corners

Cause: the replica current is (VDD - V0) / R, and at ff_hot and fs_hot VDD - V0 is largest and
the resistors are at their low end; the output pair mirrors it eight times. read_level draws
13.8 uA at tt but 27 uA at ff_hot and fs_hot, against about 15 uA.

Fix: none yet. The read energy row is judged at tt, where the cycle share is 0.09 pJ (measured
over a read of ones) and 0.25 pJ idle.

### Bench mechanics in ngspice

Cause: a `meas` inside `.control` cannot use deck parameters; a `.meas ... param=` line fails on a
second pass when the transient is started from `.control`; `val=` cannot name another measure, and
`trig v(a,b)` is refused; `op` after `tran` switches the plot, so the transient's vectors vanish.

Fix: time-based figures use `.meas` lines with the parameters of the pin timing file and a plain
`.tran`; thresholds that follow V_RL are bench-side B-sources; the cell bench prints its transient
figures before the leakage `op`.

## Sense path

These notes cover the precharge, ref_sample and sense_amp cells. Every figure is from the schematic
(`signoff sim signoff/kiskadee.toml blk_NAME --corner CORNER`) unless it says otherwise.

### Sense amplifier remembered its last decision

The first cut showed a 25 mV offset at tt with no mismatch, always toward the data it held before.
Cause: each StrongARM output drove the upper NMOS of its NAND2 stack. The lower NMOS is gated by the
latch's other node, so the upper device's gate load, and with it the output's discharge speed, changed
with the held data. Fix: each StrongARM output now drives the lower NMOS, which is on for the whole reset
whatever the latch holds. The bench bisects the threshold after a 0 and after a 1; both now land within
the bisection's 0.3 mV resolution of zero.

### Offset too large with a fast tail and small latch devices

With a 2/0.15 tail, a 2/0.4 input pair and 1/0.15 cross-coupled devices the offset spread was 16 to
19 mV (6 and 12 mismatch samples at tt) against a 13 mV budget. Cause: with the inputs near 0.86 VDD
and a strong tail the pair runs at about 1 V of overdrive and has little gain before the latch
regenerates, so the latch's own mismatch weighs heavily (the cross-coupled NMOS has a Vt spread of
about 20 mV at 1/0.15). On the same 12 seeds, a long tail alone gave 14.0 mV, larger latch devices alone
13.3 mV, and both together 8.8 mV. With a 0.5/0.5 tail, a 10 mV gate shift on one cross-coupled NMOS
still moved the threshold by 4.3 mV, on an input device by 9.8 mV, and on a PMOS of the pair or a reset
device by no more than the 0.4 mV resolution. Fix: a 1/0.5 tail that limits the overdrive, a 2.5/0.5
input pair, a 2/0.4 NMOS pair and a 2/0.3 PMOS pair. A 30-sample Monte Carlo of the threshold alone (a
shorter deck with the same cells and input samplers, fixed seeds 1 to 30, run outside signoff) gives a
sigma of 8.1 mV at tt and 7.3 mV at ss_cold, worst 15.4 mV. With the final reference switch and its
dummies in the same deck (a different draw) it gives 6.4 mV at tt and 6.1 mV at ss_cold, worst 19.3 mV.
t_SA at ss_cold rose from 0.55 to 0.93 ns, inside its 1.5 ns budget.

### Reference switch too weak at the low taps at ss_cold

With a 0.42 um transmission gate, CREF pulled 0.25 to 0.3 V off VREF was still 12 mV off 4 ns after PRE
rose at tap 0 (0.81 V) and 8 mV off at 1.05 V, at ss_cold. Cause: at those levels both low-Vt halves are
near threshold at -40 C. Fix: both halves 1 um wide; the error is now under 0.2 mV at every tap and
corner tried.

### Switch charge injection moved the reference

The wider switch raised CREF by 40 mV at tap 12 and by 49 mV at tap 15 when PRE fell (tt), while the
precharge raised RBL by 19 mV. Cause: the PMOS half, on alone at the high taps, dumps its channel charge
on CREF as it turns off, and the precharge PMOS does the same on RBL. The 21 mV difference acts as an
offset toward reading a 1. Fix: dummies with source and drain on the node, gated the other way, in both
cells (0.5 and 0.6 um on CREF, 0.42 um on RBL with the pull-up widened to 0.84 um to keep the dummy at
half its width). At tt CREF now moves by -2 to +8 mV over the taps (3.1 mV at tap 12) and RBL by 4.4 mV;
at tap 12 the two differ by 3.9 mV at worst over the five corners (fs_hot).

### C_REF does not follow C_RBL across the capacitor corners

At tt C_REF / C_RBL is 1.002 (28.9 fF against 28.8 fF), but it is 1.11 at ss_cold and 0.90 at ff_hot.
Cause: C_REF is mostly MIM, which moves by about +18 % and -16 % at the high and low capacitor corners,
while C_RBL is mostly the estimated wire load, an ideal capacitor in the bench that does not move. The
sense inputs kick down by 180 to 340 mV in common mode at each strobe, so a 10 % mismatch gives an
estimated 18 to 34 mV of differential kick by the end of the strobe, part of it before the decision
(an estimate, not simulated on the column). Not fixed: no MIM size holds the ratio within 10 % at both
corners. A reference capacitor built like the bitline (a dummy RBL of the same metal and drains) would
track it. The column's margin bench, which takes the offset in situ, is where the effect shows.

### Kick residue disturbs VREF

When PRE rises after a strobe, CREF is still below VREF because the tail node recovers slowly. One column
dips a 1 pF VREF decap by 3.4 mV at tt and 4.0 mV at ff_hot at tap 12; sixteen columns give about 16
times that. Tried: a PMOS that resets the tail to VDD (before the switch was widened). It cut the dip
only from 2.1 to 1.75 mV, raised the differential kick from 5.4 to 6.8 mV and shifted C_RBL, so it was
not kept. The tap multiplexer's decap has to absorb 2 to 4 fC per column per read.

### The NMOS pair is too slow at the lowest taps at ss_cold

At ss_cold with 30 mV of input, the latch node needs 1.2 ns at an input level of 0.9 V and does not
resolve within the 2.5 ns strobe at 0.81 V (tap 0 at 1.62 V), against 0.34 ns at 1.39 V (transient
runs of a shorter deck outside signoff). Reads at K_PIN are not affected. Not fixed: it limits the
retention screen's lowest taps at the slow, cold corner.

### Bench faults met

The reference bench first computed its probe charge as 0.2 fC instead of 1.1 fC and reported 4 fF for
both inputs; the value was plainly too small and the charge now follows the probe's PWL. The offset
bisection first kept its bounds in vectors, which vanish when `tran` opens a new plot; it now keeps them
in shell variables.

## Reference and write path

Figures below are from schematic simulations of the block benches (`signoff sim signoff/kiskadee.toml blk_... --corner ...`) or, where marked, from a plain ngspice run of the taps deck.

### Tap gate leakage at fs_hot

Cause: the first tap gates used minimum low-Vt devices (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35). At fs_hot an off pfet_01v8_lvt of length 0.35 um still carries about 160 nA per um with its gate at VDD and its source 0.1 V below VDD, so the top taps leak onto VREF at code 0 and VREF leaks into the lower taps at code 15. A plain ngspice run of the taps deck at fs, 1.98 V, 105 C gave vref_0 11.7 mV high, vref_15 10.8 mV low and a worst step error of 10.5%. The same gate was also 26 kOhm at 0.55 VDD at ss_cold.

Fix: pfet_01v8_lvt 6/1 and nfet_01v8_lvt 4/0.15. The long PMOS leaks 3.9 nA at the same bias, and the gate is at most about 19 kOhm at ss_cold. The taps deck then gives a worst step error of 0.31% at fs_hot and no reversal at any corner.

### Supply value lost inside the taps loop

Cause: the taps deck kept the supply as a vector from its first operating point and set each select with `alter ... = $&supply`. Each `op` opens a new plot, so the vector was gone from the second code on, every `alter` failed, and all selects stayed low. VREF then floated on leakage to plausible levels (0.900, 0.925, 0.925 V at tt).

Fix: copy the supply into a shell variable (`set supply_volts`) before the loop. The repeated value at codes 1 and 2 shows as a reversal in the post script, so the figure would not have passed.

### Ladder noise check aborted

Cause: `.noise` needs an AC value on its input source, and the supply had none, so the analysis aborted and voided the run.

Fix: give the supply `ac 1`. The mid tap's noise then matches sqrt(4kTR) of its source resistance (27.1 nV/rtHz at tt).
