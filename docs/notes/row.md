# Row path design notes

These notes cover the gain cell, the read level, the two wordline drivers and the decoder. Figures
come from the schematic block benches (`signoff sim signoff/kiskadee.toml blk_NAME --corner C`),
first cut, nominal devices unless a sample count is given.

## Read device threshold with body effect

Cause: the first band for V_RL was worked out with Vtn taken with the source at VSS (0.47 to 0.67 V).
MR's source sits on V_RL, so its threshold at 100 nA x W/L is 0.63 to 0.77 V across the corners
(the cell bench's `vtn`), and the band for V_RL is about 0.1 V lower than first estimated.

Fix: the cell bench measures Vtn with the source on the real V_RL, and read_level subtracts the Vgs
of an MR replica whose source is also at V_RL, so the body effect cancels.

## Centring V_RL in a window that shrinks to 0.45 V

Cause: a replica of V0 less one Vtn puts a stored 0 exactly at threshold, with no margin on either
side. The margin needed on the 0 side and on the 1 side is the same (0.15 V), and the window
VDD - V0 changes by a factor of 2.5 across the corners.

Fix: read_level splits VDD and the V0 replica with two equal res_high_po halves and subtracts Vtn
from the midpoint, so V_RL = (VDD + V0)/2 - Vtn and both margins come out near half the window
less 0.15 V at every corner. At sf_cold the cell bench gives 75 mV off margin and 107 mV on margin
(55 to 73 mV off margin over 3 mismatch samples).

## Sink gate at the cold corners

Cause: the output sink is a low-Vt PMOS follower from V_RL to VSS. At -40 C the low-Vt PMOS needs
0.6 to 0.65 V of Vsg at 100 nA per square, about the whole of V_RL, so its gate bias bottoms out
at VSS and a resistor-set bias current would collapse there.

Fix: the shift-down branch takes its current from a mirror of the replica current, and the
four-device loop (MR replica, low-Vt PMOS diode, low-Vt PMOS sink, MR replica follower) sets
V_RL equal to the branch node whatever the gate voltage. At the cold corners the currents fall,
which only moves V_RL by a few tens of mV.

## Rail rise with 16 ones at ff_hot

Cause: with 16 ones at ff_hot the 16 precharged read bitlines discharge into the row in under
1 ns, about 0.4 pC. The 2 pF MIM decap carries it before the sink follower, biased at a few uA,
can respond, so the far-end RWL stands 196 mV above the idle V_RL at the strobe (179 mV more than
with 16 zeros). The budget is 30 mV.

Fix: none in the first cut. A trial with 8 pF of MIM (four 32 x 32 um plates, more than the
array's area) gave 67 mV with ones and 25 mV of data dependence at ff_hot. The on margin at
ff_hot is 501 mV, so a stored 1 still reads; the effect on the read margin must be taken from
the column benches. The miss stays listed.

## Static current at the hot corners

Cause: the replica current is (VDD - V0) / R, and at ff_hot and fs_hot VDD - V0 is largest and
the resistors are at their low end; the output pair mirrors it eight times. read_level draws
13.8 uA at tt but 27 uA at ff_hot and fs_hot, against about 15 uA.

Fix: none yet. The read energy row is judged at tt, where the cycle share is 0.09 pJ (measured
over a read of ones) and 0.25 pJ idle.

## Bench mechanics in ngspice

Cause: a `meas` inside `.control` cannot use deck parameters; a `.meas ... param=` line fails on a
second pass when the transient is started from `.control`; `val=` cannot name another measure, and
`trig v(a,b)` is refused; `op` after `tran` switches the plot, so the transient's vectors vanish.

Fix: time-based figures use `.meas` lines with the parameters of the pin timing file and a plain
`.tran`; thresholds that follow V_RL are bench-side B-sources; the cell bench prints its transient
figures before the leakage `op`.
