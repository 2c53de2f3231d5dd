# Sense path design notes

These notes cover the precharge, ref_sample and sense_amp cells. Every figure is from the schematic
(`signoff sim signoff/kiskadee.toml blk_NAME --corner CORNER`) unless it says otherwise.

## Sense amplifier remembered its last decision

The first cut showed a 25 mV offset at tt with no mismatch, always toward the data it held before.
Cause: each StrongARM output drove the upper NMOS of its NAND2 stack. The lower NMOS is gated by the
latch's other node, so the upper device's gate load, and with it the output's discharge speed, changed
with the held data. Fix: each StrongARM output now drives the lower NMOS, which is on for the whole reset
whatever the latch holds. The bench bisects the threshold after a 0 and after a 1; both now land within
the bisection's 0.3 mV resolution of zero.

## Offset too large with a fast tail and small latch devices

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

## Reference switch too weak at the low taps at ss_cold

With a 0.42 um transmission gate, CREF pulled 0.25 to 0.3 V off VREF was still 12 mV off 4 ns after PRE
rose at tap 0 (0.81 V) and 8 mV off at 1.05 V, at ss_cold. Cause: at those levels both low-Vt halves are
near threshold at -40 C. Fix: both halves 1 um wide; the error is now under 0.2 mV at every tap and
corner tried.

## Switch charge injection moved the reference

The wider switch raised CREF by 40 mV at tap 12 and by 49 mV at tap 15 when PRE fell (tt), while the
precharge raised RBL by 19 mV. Cause: the PMOS half, on alone at the high taps, dumps its channel charge
on CREF as it turns off, and the precharge PMOS does the same on RBL. The 21 mV difference acts as an
offset toward reading a 1. Fix: dummies with source and drain on the node, gated the other way, in both
cells (0.5 and 0.6 um on CREF, 0.42 um on RBL with the pull-up widened to 0.84 um to keep the dummy at
half its width). At tt CREF now moves by -2 to +8 mV over the taps (3.1 mV at tap 12) and RBL by 4.4 mV;
at tap 12 the two differ by 3.9 mV at worst over the five corners (fs_hot).

## C_REF does not follow C_RBL across the capacitor corners

At tt C_REF / C_RBL is 1.002 (28.9 fF against 28.8 fF), but it is 1.11 at ss_cold and 0.90 at ff_hot.
Cause: C_REF is mostly MIM, which moves by about +18 % and -16 % at the high and low capacitor corners,
while C_RBL is mostly the estimated wire load, an ideal capacitor in the bench that does not move. The
sense inputs kick down by 180 to 340 mV in common mode at each strobe, so a 10 % mismatch gives an
estimated 18 to 34 mV of differential kick by the end of the strobe, part of it before the decision
(an estimate, not simulated on the column). Not fixed: no MIM size holds the ratio within 10 % at both
corners. A reference capacitor built like the bitline (a dummy RBL of the same metal and drains) would
track it. The column's margin bench, which takes the offset in situ, is where the effect shows.

## Kick residue disturbs VREF

When PRE rises after a strobe, CREF is still below VREF because the tail node recovers slowly. One column
dips a 1 pF VREF decap by 3.4 mV at tt and 4.0 mV at ff_hot at tap 12; sixteen columns give about 16
times that. Tried: a PMOS that resets the tail to VDD (before the switch was widened). It cut the dip
only from 2.1 to 1.75 mV, raised the differential kick from 5.4 to 6.8 mV and shifted C_RBL, so it was
not kept. The tap multiplexer's decap has to absorb 2 to 4 fC per column per read.

## The NMOS pair is too slow at the lowest taps at ss_cold

At ss_cold with 30 mV of input, the latch node needs 1.2 ns at an input level of 0.9 V and does not
resolve within the 2.5 ns strobe at 0.81 V (tap 0 at 1.62 V), against 0.34 ns at 1.39 V (transient
runs of a shorter deck outside signoff). Reads at K_PIN are not affected. Not fixed: it limits the
retention screen's lowest taps at the slow, cold corner.

## Bench faults met

The reference bench first computed its probe charge as 0.2 fC instead of 1.1 fC and reported 4 fF for
both inputs; the value was plainly too small and the charge now follows the probe's PWL. The offset
bisection first kept its bounds in vectors, which vanish when `tran` opens a new plot; it now keeps them
in shell variables.
