# Design notes

Each design failure met while building the macro, with its cause and fix. Every figure names the run
that made it (signoff sim on the named bench and corner, or a trial run on a copy of a deck) and says
whether it comes from the schematic or from the extracted column; the notes written before the column was
drawn are all from the schematic.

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
The attempts are recorded in `doc/attempts/half_margin_one.md`. The regulated sink in read_level
(see Row path, "Open-loop sink cannot hold the rail") later brought the block bench's data dependence
to 6 mV at ff_hot; the whole macro still misses 30 mV (see "Unselected rows at 1 feed a falling
bitline").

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

### Margin sampled one column

Cause: the first landing's margin bench took RBL, CREF and the sense offset from column 15 and its row-0
cell only, and found the offset with both inputs near VDD, so "worst of 30 samples" was the worst of 30
sense amplifiers, not of 480, and at the wrong common mode. Its figures, schematic, CI run of 41d15f0:
read_margin 359.3 mV (ss_cold, sample 20), half_margin_zero 141.5 mV (sf_cold, sample 29),
half_margin_one 215.8 mV (ss_cold, sample 20).
Fix: the bench reads all sixteen columns of the array, each with its VREF on its own net, and searches
each column's offset in situ: it re-reads row 0 (a gain cell's read does not destroy it) with the column's
VREF forced, at the read's own common mode, once with every bit at 0 and once with every bit at 1. Each
sample prints its worst column. On sixteen extracted columns, 30 samples at five corners (CI 21ad411):
read_margin 381.9 mV (ss_cold, sample 4), half_margin_zero 146.7 mV (sf_cold, sample 20),
half_margin_one 229.2 mV (ss_cold, sample 4), each a bound from below. The read margin is now the CREF
window's width (see below), so it is not the same quantity as the first landing's.

### The offset of a read of 1 reached +250 mV at ss_cold

Cause: at ss_cold a read of 1 still gave 1 with CREF forced 250 mV below RBL at the strobe (nominal flip
at +198 mV, `signoff sim ... margin --corner ss_cold`, extracted column): CREF near 0.8 V leaves the
CREF side of the NMOS pair nearly off, the pair decides slowly, and RBL goes on falling below CREF before
it does. The offset there helps the read; the search's window, centred near RBL = CREF, did not reach the
flip in sample 1 (`--samples 2`), and the post script failed the run.
Fix: the post script takes each search's worse end: for a stored 0 the smallest RBL - CREF that read 0,
for a stored 1 the largest that read 1. A search that found only that side still bounds the margin from
below, and is counted in bounded_flips; one that found only the other side bounds nothing and fails.
The read margin is the CREF window's width, RBL(0) - RBL(1) - (vx0 - vx1), so a helpful offset widens it.

### Margin runs cost two minutes each

Cause: sixteen columns with mismatch on every device are about 1700 MOSFETs, each with its own model
card (the kit's mismatch makes every instance's parameters its own), 50 ms a time point; the first
sixteen-column deck read 22 full cycles (two writes, two reads at K_PIN, nine search reads a side) in
2153 time points, 116 s alone and 127 s with eight runs at once (trial runs, tt). At that rate the 150
locked runs alone would take 300 CPU-minutes. Each cycle's points gather at its six edges, about 13
points an edge.
Fix: the search's re-reads are compact, RE and SAE falling and PRE rising at one edge where Q is taken
(four edges a cycle); the tap decoder's one-hot code stands as rails in this bench (the taps bench runs
the decoder); the windows are narrower and differ by side (four reads for a 0 over 128 mV, five for a 1
over 384 mV); a 2 ns step cap bounds the idle stretches. A run then takes 70 s among eight in CI
(CI 21ad411), 57 s alone with four more re-reads (trial run, tt). The offsets are bracketed to 8 to 32
mV, not the 2 mV first aimed at, since a read of 1 lands up to 20 mV off its aim (RBL at the strobe
moves that much between re-reads), and the margins are bounds (see above). CI still takes 254
CPU-minutes against 150, listed as ci_cpu_time (141.7 CPU-minutes in CI 30c3fb8 and 150.7 in CI 0fe3370; see Margin
runs kept CI over its CPU budget).

### Compact re-reads taken at t_latch never read 0 at the cold corners

Cause: the first compact re-read let RE and SAE fall and PRE rise t_latch (1.5 ns) after SAE. At ss_cold
and sf_cold the reads of 1, with CREF forced near 1 V where the NMOS pair is slow, had not decided by
then, the latch kept the last 1, and every read of the search gave 1 (trial run, `signoff sim ... margin`
at the five corners, extracted column).
Fix: the compact re-read keeps SAE high until its usual fall, 3.5 ns after it rose, and merges the other
edges there.

### Margin searches failed their bracket check in CI

Cause: with the brackets accepted up to 16 mV, 2 of the 150 margin runs of the first CI run on the
sixteen-column bench (58cab70, tt samples 3 and 25) ended 19 and 23 mV wide: a read of 1 landed up to
20 mV off its aim, because RBL at the strobe moved that much between re-reads, and the post script
failed the run, so the rows had no figure.
Fix: brackets up to 32 mV and overlaps up to 20 mV are accepted; every margin takes the bracket's worse
end, so a wide bracket only makes the figure more pessimistic. No run failed in CI 21ad411.

### The bench time table stopped on decks without rusage

Cause: `make times` reads "Total elapsed time" from every run's log, and the sense-amplifier bench and
column_caps printed none, so the first CI run of 58cab70 failed in its time table.
Fix: both decks end their control block with `rusage everything`, as the other benches do.

### Forced VREF stopped following its source

Cause: the margin deck ran with `.options bypass=1`, and in one run of ten (fs_hot, sample 2) the
forcing sources kept their old value after an `alter` from the fourth search read on, though the
instance's dc parameter held the new one; CREF then stayed put, every read landed on the same RBL -
CREF, and the search walked the forced level down to -5 V. The same deck without bypass follows every
alter (trial runs on a copy of the deck). Bypass had saved no time (188 s with it, 192 s without,
trial runs at tt, six at once).
Fix: the margin deck runs without bypass.

### A margin run passed over its stop

Cause: in one of 150 margin runs (sf_cold, sample 25) the transient passed over `stop when time =` at the
end of the second search read of 1 and ran on to the end of the deck, so the third read printed the
second's levels again, every forced level after it was lost, and the post script failed the run on a
105 mV bracket. The run repeats exactly.
Fix: each stop is `stop when time ge` at a pin edge's breakpoint, the only stop left after `delete all`.
The same run then reads every step (half-margin of a 1 at 281.6 mV, `signoff sim ... margin --corner
sf_cold --samples 25` on the working tree); the other runs move by about 0.1 mV.

### Margin runs kept CI over its CPU budget

Cause: with nine search re-reads a run (four for a 0, five for a 1) the 150 locked margin runs were 66 %
of CI's 286 CPU-minutes (CI 6f78b35): each run took about 5200 Newton iterations of the sixteen-column
array, about 450 a re-read, and a trial cut to two plus three re-reads left one search in ten with no read
of its stored bit (ff_hot sample 2, column 6, both reads of 0 gave 1) or a bracket 75 mV wide (trial runs
with `signoff sim ... margin --samples 2` and `--samples 8`, tt and the five corners).
Fix: the reads of 1 come first, three re-reads over a window of -160 to +256 mV, then the reads of 0, two
over -48 to +80 mV; two reserve reads follow (a read of 0, a write of 1 and a read of 1), which the
transient goes on into only where a column's search found no read of its stored bit, aimed 32 mV past
its reads. The post script accepts brackets up to 96 mV (the 52 mV nominal bracket of the reads of 1 and
twice their 20 mV landing spread) and still takes each bracket's worse end. A run now takes 3000 to 4000
iterations; 15 trial runs at the five corners needed no reserve read and gave read_margin 488.1 mV
(ss_cold), half_margin_zero 142.0 mV (sf_cold) and half_margin_one 320.4 mV (sf_cold), against 381.9,
146.7 and 229.2 mV over 150 runs with the old search (CI 0669cca); a trial with windows set so that no
read gave its stored bit ran both reserve reads and moved each aim by 32 mV. The figures are bounds from
below, now up to about 70 mV under the flip on the side of 1.

That left CI at 158.4 CPU-minutes (CI f2b0423), the margin runs 84 of them at 34 s a run. Over its 150
runs the reads of 1 flipped between -124 and -44 mV at tt, ff_hot and fs_hot, but between -54 mV
(sf_cold) and +219 mV (ss_cold) at -40 C, so two thirds of the runs spent their third read of 1 on a
window that only the cold corners need.
Fix: the reads of 0 come first; the reads of 1 take their window and number from the deck's temperature
(a B-source reads `temper`): two reads over -176 to +16 mV at 27 and 105 C (a 48 mV bracket), three
over -160 to +256 mV at -40 C as before. The reserve read of 1 takes the slot after the last search
read, and a write of 0 and the reserve read of 0 end the deck; a warm run stops after its second read
of 1 unless a reserve read is needed. 40 trial runs (`signoff sim signoff/kiskadee.toml margin --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 8`, extracted columns) needed no reserve read, took 10 to
17 % fewer iterations at the warm corners and as many at the cold ones, and gave read_margin 338.2 mV
(ss_cold), half_margin_zero 137.9 mV (sf_cold) and half_margin_one 209.8 mV (ss_cold).
In CI 30c3fb8 the 150 runs took 29.4 s each (4403 s) and CI 141.7 CPU-minutes, with no reserve read
run (CI 0fe3370, on the same decks: 31.4 s a run and 150.7 CPU-minutes, still over the budget); read_margin 338.2 mV, half_margin_zero 137.2 mV and half_margin_one 209.8 mV, all three at ss_cold.

### Sense kick measured on a bare sampler

Cause: once C_REF became mostly the replica line's wire, drawn in the column, the ref_sample schematic
kept only a 1 um square MIM, and blk_sense_amp strobed both inputs floating on the sampler alone, about
10 fF (c_ref_ff of blk_ref_sample at tt) where the column has about 29 fF. The kick read 10.6 mV at tt,
10.7 mV at ff_hot and 10.1 mV at sf_cold against the 10 mV row (`signoff sim ... blk_sense_amp` at the
five corners, schematic), and over 10 mV at six of the eight crossings of supply and temperature, 11.1 mV
at worst (tt with low passives; `make crossings` on 5acd98e, schematic).
Fix: the bench loads both inputs with 19.4 fF, the wire that the column's C-only extraction puts on RBL
and on CREF, so that with the sampler's own 10.2 fF each input floats on about the 28.6 fF of C_RBL and
29.9 fF of C_REF that column_caps gives at tt. The kick is then 4.8 mV at tt and 5.0 mV at worst
(ff_hot) over the five corners, 4.9 mV at sf with 1.98 V and 105 C and 4.6 mV at fs with 1.62 V and
-40 C (rows sense_kick_sf_hot and sense_kick_fs_cold). The offset sigma at tt went from 6.5 to 5.4 mV
over the 30 samples, and t_SA moved by under 0.03 ns. An earlier form of the fix took 27 fF, C_RBL less
the sampler's MIM alone; that counts the sampler's switch, dummies and sense input twice and flatters the
kick. The planted tail-length fault still fails sense_time (2.29 ns at tt). The crossings with other
passives cannot be rows here, because a row's `at` sets deck parameters and not the kit's resistor and
capacitor corners: `make crossings` holds them (`doc/crossings.md`).

### Read energy over 6 pJ on the extracted column

Cause: the first written cause, the sense amplifiers' drawn wiring at about 3 pJ, was wrong. All the
extracted wiring together adds 0.74 pJ (6.60 pJ on the extracted columns against 5.86 pJ on the
schematic without wire loads, `signoff sim signoff/kiskadee.toml read_energy --corner tt` with and
without `--schematic`), and each amplifier's internal wiring is 23 fF. With every block on its own supply
the read split into the sixteen sense amplifiers 2.52 pJ, charge-back from idle rows 1.09 pJ, the SAE and
PRE line buffers 1.13 pJ, precharge 0.60 pJ, the read level's 26 uA 0.47 pJ and the rest 0.8 pJ: the
amplifiers' devices, sized far under their offset row, and the read level's bias set the read.
Fix: the macro core takes one supply per group of blocks (`kiskadee_core`, which `kiskadee` ties to VDD),
and `read_energy` prints each group's energy. The sense amplifier is sized to its offset row (sigma
6.5 mV at tt against 13 mV), the read level's amplifier tail is cut (15.6 uA in place of 26.1 uA), the
selected read wordline is released from the SAE line (`rwl_release`), and the line buffers are tapered.
The attempts and the split are in `doc/attempts/read_energy.md`.

### Read energy depended on the latches' power-up state

Cause: the energy bench's read of ones was the first read after power-up, so each column's SR latch held
whatever the operating point left, and each output that rose cost about 53 fJ more (108 against 55 fJ a
decision, one amplifier on the schematic, trial deck). Two runs of netlists that differ in an unrelated
block moved the sense amplifiers' energy by 0.24 pJ, one way or the other.
Fix: a strobe of the precharged bitlines first sets every Q to 0. The row's figure, energy_pj, was then
the second of two reads of ones, in which every Q starts at the 1 that an array of ones gives, and the first,
in which every Q rises, is printed beside it as toggle_energy_pj (6.74 pJ against 5.65 pJ at tt on the
extracted columns, CI 90ddc04).

### Read energy judged on the cheapest read

Cause: energy_pj took the second of two reads of ones, in which every Q holds its 1. A read after a read
of zeros, in which every Q rises into its 10 fF load, is just as ordinary a read, and it cost 6.73 pJ at
tt against 5.65 pJ (CI 89603af, printed then as toggle_energy_pj).
Fix: energy_pj is the worse of the two reads, and each group's and pin's share is that read's. The row is
missed and listed. The releases of the wordline before the strobe that were tried, and why they are left
out, are in `doc/attempts/read_energy.md`.

### The read margin let offsets of one sign cancel

Cause: `benches/post/margin.py` printed the CREF window RBL(0) - RBL(1) - (vx0 - vx1). At tt, sample 6,
column 11 (swing 815.8 mV, vx0 -2.7 mV, vx1 -57.6 mV) it printed 760.9 mV, where the swing less the larger
offset is 758.2 mV.
Fix: read_margin is the smaller of the two, each offset's size taken at its bracket's end of larger
magnitude. At ss_cold the reads of 1 flip with CREF 150 to 213 mV below RBL, so the new term sets the
margin there: 298.3 and 297.0 mV in two samples of the former sense amplifier, against windows of 459.3
and 447.8 mV (trial run of `margin --corner ss_cold --samples 2`, logs read again by the new script).
A search that found one side of the flip only bounds the window but not the offset's size; the run
counts those columns as unbounded_offsets, and their margins are no bound from below.

### Half-margin rows ran at tt alone

Cause: a row with samples and no corners list is judged at the typical corner only, so the first CI
run held half_margin_zero and half_margin_one at tt alone. Fix: both rows name all five corners, as
the locked read_margin row does, and share its 150 runs.

### Stored 1s read as 0 on a mismatch sample at the cold corners

Cause: at ss_cold and sf_cold the selected read device has about 0.2 V of overdrive, so RBL(1) at the
strobe moves about 4 mV for each mV of the read level or of that device's threshold. The read level's
own mismatch was 16 to 21 mV sigma at the five corners (blk_read_level, 30 samples, schematic), 11 mV of
it from the error amplifier's 0.25 um NMOS mirror, whose offset refers to the input at 1.6 times its own,
and 7 mV from the low-Vt input pair; it moves every column's 1 at once. In sample 4 of the whole macro
the level stood 45 mV high at the strobe, and with D at 0, whose falling write bitlines couple the storage
nodes down, two 1s read as 0 at ss_cold and at sf_cold (bench read_ones). The margin bench read each bit
with D at its own data and held no chip that far out.
Fix: the mirror is degenerated by about 19 kOhm of res_high_po, bypassed by 0.2 pF so that its pole stays
where it was, and is low-Vt for the headroom the drop takes; the pair is 8 um wide, VB has 0.8 pF of
decoupling, and the decap's series resistors are 2.6 um long for the higher unity gain. The read level's
sigma is 8.0 to 8.7 mV at the five corners (blk_read_level, 30 samples, schematic). In CI 89603af
(extracted columns) no bit reads wrong in bench read_ones or in any margin run, the worst cell's
CREF - RBL(1) at the strobe is 62.8 mV (ss_cold, sample 4), and the worst half-margin of a 1 is 103.9 mV
(ss_cold, sample 13) against 76.5 mV at ss_cold and 46.8 mV at sf_cold on the former circuit with the
same bench. The VB decoupling, which
the phase margin needs, leaves the far-end wordline of a read of ones at tt 34.9 mV above the rail at
rest, against 30.9 mV before (25.3 mV with no decoupling, whose phase margin is about 45 degrees at
ff_hot). The margin bench now reads with D opposite the data; rows read_ones_errors, read_ones_window and
margin_read_errors hold the case (attempts in `doc/attempts/read_ones.md`).
The worst half-margin of a 0 moved from 139.0 mV (sf_cold, sample 29, former circuit, same bench) to
114.4 mV (sf_cold, sample 18, column 4, CI 89603af), where that column's sense offset at the 0's common
mode takes 77 mV at its bracket's worse end; sample 29 now gives 149.0 mV. The fixed seeds draw the kit's
mismatch device by device in netlist order (a deck of two NMOS at seed 18 draws them otherwise once two
res_high_po stand before them), and the read level, which stands before the array and now holds more
devices, shifts the columns' draws, so the samples are another set of chips.

### CI stopped at its tools check

Cause: `.ci/run` runs with `set -o pipefail` and printed the tools' versions through `head`; once `head`
had its lines it closed the pipe, and when `signoff help` was still writing it died of SIGPIPE, so the
script ended with status 141 before any test ran. It happened on one run in several.
Fix: the versions go through `sed -n`, which reads its input to the end.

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
less 0.15 V at every corner. At sf_cold the cell bench gave 75 mV off margin and 107 mV on margin
on the first cut (55 to 73 mV off margin over 3 mismatch samples), and gives 67 and 116 mV with the
regulated sink, whose rail sits a few mV under the replica level.

### Sink gate at the cold corners

Cause: the output sink is a low-Vt PMOS follower from V_RL to VSS. At -40 C the low-Vt PMOS needs
0.6 to 0.65 V of Vsg at 100 nA per square, about the whole of V_RL, so its gate bias bottoms out
at VSS and a resistor-set bias current would collapse there.

Fix: the shift-down branch takes its current from a mirror of the replica current, and the
four-device loop (MR replica, low-Vt PMOS diode, low-Vt PMOS sink, MR replica follower) sets
V_RL equal to the branch node whatever the gate voltage. At the cold corners the currents fall,
which only moves V_RL by a few tens of mV.

Since replaced: the PMOS follower sink gave way to the regulated sink below, whose NMOS sink needs no
gate below V_RL.

### Rail rise with 16 ones at ff_hot

Cause: with 16 ones at ff_hot the 16 precharged read bitlines discharge into the row in under
1 ns, about 0.4 pC. The 2 pF MIM decap carries it before the sink follower, biased at a few uA,
can respond, so the far-end RWL stands 196 mV above the idle V_RL at the strobe (179 mV more than
with 16 zeros). The budget is 30 mV.

Fix: first none. A trial with 8 pF of MIM (four 32 x 32 um plates, more than the array's area)
gave 67 mV with ones and 25 mV of data dependence at ff_hot. The margin bench later showed that the
rise starved the 1 reads at ss_cold, and the decap became 6 pF (see Macro integration), which left
38 mV of data dependence at ff_hot. The regulated sink below brings the block bench to 6 mV; in the
whole macro a steady current from the unselected rows still leaves 68 mV at ff_hot.

### Open-loop sink cannot hold the rail

Cause: at the strobe the rail still held the charge of sixteen discharged bitlines: at ff_hot the
1 bitlines had already fallen to the rail (the cells no longer conducted), and the rail stood 38 mV
higher than after a row of zeros. A follower sink biased at I has a conductance of about
I / (n kT/q), so 8 uA against 6 pF gives a time constant near 35 ns. Doubling and quadrupling
the output pair's bias (blk_read_level, ff_hot, trial netlists) sped the recovery from the zeros'
smaller charge more than from the ones', and the data dependence grew to 52 and 55 mV.

Fix: a regulating loop. A low-Vt PMOS pair compares the sensed rail (port VFB) with the replica
level VB and drives the gate of a 6 um NMOS sink; a pull-up of twice the bias unit gives the sink a
resting current. At the strobe the far-end RWL now differs by 8 mV between ones and zeros at tt and
by 6 mV at ff_hot (blk_read_level on the schematic; the other corners are in the README's table), and
on the trial netlists the rail was back within 6 mV of its idle level before the next read.

### First regulated sink rang and drifted

Cause: four faults, each seen in the block bench on trial netlists. (1) With the old NMOS followers
kept as the pull-up, every step of the rail kicked their shared gate node VM through 16 gate
capacitances, and VM's megohm divider took hundreds of ns to recover, so the target moved; at fs_hot
the rail drifted 15 mV over 8 ns. (2) With a 1 um mirror at the amplifier's output the systematic
offset reached 87 mV at fs_hot, where the mirror diode sat 0.3 V above the output. (3) The loop, opened
at the sense port, had 6 to 21 degrees of phase margin with 100 uA of load: the rail's 6 pF is the
dominant pole and the sink's gate node the second, and the loop's unity gain rises with the load as
the sink's transconductance grows. The rail undershot by 45 mV after a read of ones. (4) A diode of
w = 1 mirrored into w = 4 devices gave a ratio well off four, so the tail current was not what its
comment said.

Fix: (1) a PMOS current source replaces the followers, so nothing couples into VM; (2) a 4 um mirror
brings the diode near the output's resting level, leaving 8 mV of offset at tt and 16 mV at ff_hot
(V_RL sits that much under VB, and the cell bench's margins are taken on the real V_RL); (3) eleven
of the twelve decap plates each have res_high_po in series (2.2 kOhm, a zero near 150 MHz, at first;
2.75 kOhm since the next note), and the mirror is 0.25 um long so its pole stays above the unity gain:
with 2.2 kOhm the phase margin was at least 49.6 degrees (sf_cold, 100 uA, CI 41d15f0) from no load to
400 uA at every corner (blk_read_level_loop, row read_level_phase_margin); (4) the bias diode is the
same w = 4 device as the mirrors, with four thirds of the replica current.

### Read level's loop at ss with low passives

Cause: at ss, 1.62 V and -40 C with the low resistor and capacitor corner, a crossing that the five
corners leave out, the loop kept 44.7 degrees of phase margin with 75 uA of load against 45
(blk_read_level_loop on the schematic, `signoff sim` of the crossings configuration). The low passives
shrink both the series resistors and the decap, so the zero moves up towards the unity gain while the
cold sink's gate pole stays low.
Fix: each series resistor is 2.75 kOhm (l = 1.8 um in place of 1.2 um), a zero near 115 MHz (170 MHz
with low passives). That crossing now has 50.3 degrees (50 uA) and the other seven at least 54.2. (With
the read level's tail cut later, the resistors are 3.4 um long and that crossing has 46.6 degrees.) At the
five corners nothing got worse (`signoff sim ... blk_read_level_loop blk_read_level` at the five corners,
schematic): the phase margin rose from 49.0 to 54.4 degrees at sf_cold, its worst, read_level_start stayed
at 1802 ns (sf_cold), and read_level_block_data and read_level_block_rise fell from 20.5 to 20.1 mV and
from 22.3 to 21.6 mV (ss_cold). The case has no row here, because a row's `at` cannot set the kit's
resistor and capacitor corners; `make crossings` holds it (`doc/crossings.md`). The whole-macro rows
read_level_data and read_level_rise were run with the new resistors in the CI run of 58cab70 (figures in
`signoff/pending`).

### Unselected rows at 1 feed a falling bitline

Cause: the block bench's columns hold only the two rows it reads. In the whole macro with every bit at 1
(read_energy, which now also reads row 0 again after writing it to zeros), RBL(1) at ff_hot stops near
1.19 V about 2 ns after RE rises: the unselected cells of the column, gate at V1 and source on an idle
wordline at VDD, turn on in reverse once RBL falls below about V1 - Vtn. Until RE falls each column then
carries a steady current through the selected cell into the row. At the strobe the far-end wordline
stands 68 mV above the idle level at ff_hot (34 mV on the rail, 25 mV across the driver's pull-down,
9 mV along the wordline; trial run with those nodes printed), 91 mV at fs_hot and 39 mV at tt, and the
read of ones costs 7.46 pJ at ff_hot against 5.54 pJ at tt.

Fix: none yet. A 16 um driver pull-down and a 12 um sink brought ff_hot to 43 mV but cost the loop 6
degrees of phase margin at sf_cold; rows read_level_rise and read_level_data stay listed, with the
attempts in `doc/attempts/read_level_rise.md`. Releasing the selected wordline from the SAE line
(`rwl_release`, below) ends the current sooner after the strobe but does not move the wordline at the
strobe, where the rows read it.

### Read-level rows read the second read of ones

Cause: once the energy's read of ones became the second of two, the read-level rows took the wordline at
that read's strobe against the rail at its start, 10 ns after the first read, when the rail had not quite
settled: read_level_rise read 35.5 mV at tt and 30.9 mV at ss_cold (CI 90ddc04), where the rows had been
taken from the rail at rest.
Fix: the rows read the first read of ones, which follows the writes, from the rail at rest: 30.9 mV at tt
and 24.6 mV at ss_cold (`signoff sim signoff/kiskadee.toml read_energy` on c4823f2). The energy stays on
the second read.

### Charge-back ran until RE fell

Cause: the steady current of unselected rows at 1 runs from about 2 ns after RE rises until the selected
wordline is back at VDD, and RE falls only t_latch (1.5 ns) after SAE, so the current ran about 1.8 ns
past the strobe at tt, long after the amplifiers had decided (about 0.29 pJ for each nanosecond).
Fix: `rwl_release` gates the read decoder's enable with SAE_LINE delayed by five inverters, two of them
1 um long so that the delay follows MOS speed as t_SA does. The selected wordline starts back towards
VDD 1.21 ns after SAE at tt, 1.77 ns at ss_cold and 0.93 ns at ff_hot, 0.30 ns or more after the far
column's amplifier has given Q for 30 mV of input at every corner (row rwl_hold_after_sense,
`blk_rwl_release`, CI 90ddc04). On the schematic the read of ones fell from 6.38 to 6.25 pJ with it (both with every
Q rising, trial runs of the read_energy deck with and without the gate). Its NAND and enable driver add
0.17 ns to the read wordline's edge at ss_cold (rwl_delay 0.50 ns against 0.7 ns). RE still falls
t_latch after SAE at the pins, and must fall before SAE does, or the row is selected again. t_latch stays
1.5 ns: with the release the wordline's pulse no longer depends on it, so a shorter t_latch would save no
energy, and the sequencer already drops RE one 4 ns clock after SAE. A
sixteen-column margin run at ss_cold with the gate held open gave the same margins within 8 mV (30
samples each, trial run), so the release does not cut short the slow decisions of the offset search.

### Read level's power-up time

Cause: the rail starts from 0 V, and only the pull-up, a few uA, charges its 6 pF; the amplifier holds
the sink off until the rail passes VB. At the cold corners the rail takes 1.9 us after the supply is up
(1898 ns at sf_cold with the cut tail below, whose pull-up keeps its 4.3 uA).

Fix: none in the circuit; the power-up wait t_PU is 2.5 us (benches/timing.spice) and the row
read_level_start holds the power-up time under it at every corner.

### Static current at the hot corners

Cause: the replica current is (VDD - V0) / R, and at ff_hot and fs_hot VDD - V0 is largest and
the resistors are at their low end; the output pair mirrors it eight times. read_level draws
13.8 uA at tt but 27 uA at ff_hot and fs_hot, against about 15 uA.

Fix: none yet. The read energy row is judged at tt, where the cycle share is 0.09 pJ (measured
over a read of ones) and 0.25 pJ idle. With the regulated sink read_level draws 26 uA at tt and 40 uA
at ff_hot (blk_read_level), and a read of ones costs 5.54 pJ at tt against 6 pJ (read_energy on the
schematic): 0.22 pJ more static energy, and the rest because the 1 bitlines now swing the full way
down to a rail that no longer rises.

### The read level's tail took two thirds of its current

Cause: the error amplifier's tail took 17 of the read level's 26.1 uA at tt, 0.47 pJ of the read. Cut
alone to 3 units, it left 41.5 degrees of phase margin at sf_cold and 34 mV of block data dependence
at ss_cold, because the loop's unity gain fell towards the series resistors' zero.
Fix: the bias branch is halved, the tail takes 7 of the new units, the pull-up 4 (its 4.3 uA and the
power-up time kept), the series resistors are 3.4 um long, the mirror 2 um wide and the input pair
0.65 um long. The read level draws 15.6 uA at tt (23.8 uA at ff_hot, 22.1 uA at fs_hot); the phase
margin is 48.2 degrees or more at the five corners and 46.6 degrees at ss, 1.62 V, -40 C with low
passives, where it was 54.35 and 50.3 (trial runs of blk_read_level_loop on the schematic). The
attempts are in `doc/attempts/read_level_bias.md`.
At the crossing ss, 1.98 V, -40 C the cut tail leaves 43.5 degrees at 400 uA against 45 (`make crossings`
on 7dd7fec). The series resistors only trade this case against the light-load crossings (2.6 um: 47.6
degrees there but 42.4 at ss, 1.62 V, -40 C with low passives), so the case became the project row
read_level_phase_margin_ss_1v98, with its attempts in
`doc/attempts/read_level_phase_margin_ss_1v98.md`.
The pair, the mirror and the series resistors changed again for the level's matching, which brought that
case to 45.35 degrees (CI 89603af) and the low-passive crossing to 48.4 degrees (`make crossings` on
89603af) (Macro integration, "Stored 1s read as 0 on a mismatch sample at the cold corners").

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

### Sense amplifier sized far under its offset row

Cause: the 2.5/0.5 pair, 2/0.4 and 2/0.3 latch and 1/0.5 tail gave an offset sigma of 5.4 mV against the
13 mV row, and the sixteen amplifiers took 2.52 pJ of the 6.60 pJ read at tt.
Fix: tail 0.5/0.5, pair 1.5/0.6 (two 0.75 um fingers each, in a common-centroid quad with dummy poly of
its own length on both sides), cross-coupled NMOS 1.5/0.3, cross-coupled PMOS 0.84/0.3, Q buffer and its
dummy 0.84/0.42. One decision costs 112.5 fJ in place of 158 fJ (mean of a 1 after a 0 and a 0 after a 1,
schematic, trial deck), the offset sigma is 6.5 mV over 30 samples at tt (7.3 mV with both inputs near
1.72 V), t_SA 0.97 ns at ss_cold and the kick 3.9 mV at most (blk_sense_amp). The amplifier's rail is the
column's pin VDDSA, so its supply is measured alone. The sizes tried are in `doc/attempts/read_energy.md`.

### Offsets at the stored-0 common mode outgrew the margin search

Cause: a first cut with a 1/0.6 pair and 0.84/0.3 cross-coupled NMOS had 9.8 mV of offset sigma at the
reference's common mode but 11.6 mV with both inputs near 1.72 V, where the pair runs at its largest
overdrive and the latch's own mismatch weighs more (a 10 mV shift on a cross-coupled NMOS moves the
threshold about 4.3 mV, on an input device about 9.8 mV). In the sixteen-column margin bench 15 of 120
runs at tt, ff_hot, sf_cold and fs_hot had a column whose stored-0 flip lay above +74 mV, beyond the
search and its reserve read, and at ss_cold half_margin_zero fell to 108.5 mV (trial runs of the working
copy, 30 samples a corner).
Fix: the pair and the cross-coupled NMOS are 1.5 um wide, at 21 fJ a decision; a 1.26 um pair gave
8.1 mV near 1.72 V, so the pair's width was kept.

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

### C_REF did not follow C_RBL across the capacitor corners

Cause: in the first cut C_REF was mostly MIM, which moves by about +18 % and -16 % at the high and low
capacitor corners, while C_RBL was mostly wire, which does not: C_REF / C_RBL was 1.002 at tt but 1.11
at ss_cold and 0.90 at ff_hot (blk_ref_sample on the schematic, with an estimated 15 fF bitline wire).

Fix: in the drawn column CREF is a replica of RBL, the same met2 between VSS shields over the whole
height of the array, under the same storage plates, so most of C_REF is wire like C_RBL's. The MIM is
only the remainder, at the kit's minimum of 1 um square. On the extracted column C_REF / C_RBL is 1.044
at tt and stays between 1.023 (ff_hot) and 1.064 (ss_cold) over the five corners (bench column_caps,
row cref_tracking). A first try also put sixteen copies of MR's drain on CREF and overshot: C_REF was
38.5 fF against 26.1 fF (ratio 1.48), because the replica line and the sampler's own devices already
match C_RBL. The block bench blk_ref_sample still holds the schematic sampler (the 1 um MIM, the switch,
its dummies and the sense input, 10.2 fF at tt) against its own stand-in bitline (15 fF of wire, sixteen
drains, the precharge and the sense input, 28.9 fF), so its c_ratio of 0.35 at tt no longer measures the
tracking; no row reads it, and the crossings read column_caps on the extracted column instead.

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

## Layout

These notes cover `layout/column.py` and the sense amplifier it places from `layout/sense_amp.py`.
Each fault below was found by `signoff run signoff/column.toml --only drc,lvs,pex` or by a scratch
configuration of one cell, unless the note names another check, and the figures come from the extracted
column.

### Magic wants more room at p-diffusion poly contacts

Cause: the sense amplifier's first poly contacts stood 0.19 um from p-diffusion, as for n-diffusion.
Magic's full rules ask 0.235 um there (licon.9 with psdm.5a); the KLayout deck did not flag it.
Fix: 0.235 um from every p-diffusion.

### Dogbone diffusions broke the poly and diffusion rules

Cause: where a wide device shares diffusion with a narrow one (the precharge pull-up beside its
charge-injection dummy, the reference switch's PMOS beside its dummy), the wide diffusion stopped
0.145 um past its gate, which broke poly.7 and diff/tap.1 in Magic.
Fix: 0.40 um between the two gates, the wide diffusion ending 0.25 um past its gate.

### Taps and implants at the row edge

Cause: the foot's n-tap implant stood too near row 15's (nsdm.1), and once merged the tap stood too near
the column edge for its well (diff/tap.10). In the sense amplifier, an n-tap running to a well edge that
stops at the cell edge failed the 0.18 um well overlap.
Fix: the foot's n-tap sits under row 15's and shares its implant, 0.40 um in from the edge; the sense
amplifier's n-tap stops 0.18 um inside each edge while its well runs edge to edge, so abutting columns
merge their wells.

### P-taps flush with their implant at the column's sides

Cause: the sense amplifier's two VSS p-tap rails ran from side to side of the column, and their psdm
stopped at the same sides, so the implant enclosed each tap by 0 um at x = 0 and 7 um where 0.125 um is
asked (psd.5a, psd.5b; a butted junction alone may have 0, psd.6). Neither the kit's KLayout deck nor
Magic flags it: KLayout's DRC with a deck that holds the rule found four places.
Fix: the taps stop 0.18 um inside each side, as the sense amplifier's n-tap does, with psdm still from
side to side; abutting columns' taps stand 0.36 um apart. `tests/test_implants.py` checks the implants'
enclosure of every diffusion and tap of the drawn column. Magic's extracted netlist of the column is the
same before and after (`signoff extract signoff/column.toml`).

### Vias half off their tracks

Cause: where a met2 track stopped at a row edge or at a line's centre, the via1 landing hung past it.
Fix: every track runs 0.2 um past the edge and 0.16 um past its via.

### A one-sided shield unbalanced the latch

Cause: a VSS shield beside one track of the outr/outc pair, and a well edge between the two tracks of
another pair, raised one node's extracted capacitance by about 4 to 10 %.
Fix: both tracks of every matched pair see the same neighbours and the same well; the shield went. On
the extracted sense amplifier RBL and CREF inputs differ by 0.5 %, xr and xc by 0.4 %, outr and outc by
0.8 % in wiring capacitance.

### Magic gives a shorted device its net's whole diffusion

Cause: a device with source and drain on one net (the charge-injection dummies on CREF and RBL) is
extracted with that net's whole diffusion area as its source area. This adds about 0.9 fF to C_REF and
0.4 fF to C_RBL in the simulated netlist.
Fix: none in the layout; it is why C_REF / C_RBL sits at 1.04 and not 1.01 at tt.

## Model

### The read runs spent most of their time on an operating point

Cause: the first read deck read the whole macro with 256 storage nodes set by `.ic`, 86 s a corner, about
50 s of it the operating point.
Fix: one extracted column with the selected row's driver and the read level, eight replica read devices
loading the read wordline in place of the other columns, and the cases looped with `alterparam`: 60 reads
in about 45 s.

### The sense amplifier's .noise operating point latched

Cause: at its balance point the StrongARM latch has no stable DC solution, and the operating point fell
to one side with 1.98 V across the outputs.
Fix: a noiseless 1 kOhm across the latch and noiseless loads on the pair's drains hold the pair at the
start of its integration. The noise printed is an estimate from .noise, and the bench says so.

### No storage-node equilibrium at ss_cold and sf_cold

Cause: the simulator's gmin across SN's junction was folded into the diode's saturation term, so above
VDD it pushed SN further up, and the decay had no level to settle at.
Fix: G_JUNCTION is a separate linear conductance, and the fit keeps every term non-negative.

### The model bench stopped on the planted low-Vt write device

Cause: the bench failed when its leakage fit missed the DC sweep by more than 10 % rms, and the low-Vt
write device (11.6 % misfit at ff_hot) then gave no retention at all, so a grossly leaky cell showed as a
crash rather than as a missed row.
Fix: the misfits are figures with their own rows (model_leakage_fit, model_read_fit, model_floor_fit), and
the bench exits non-zero only when a run fails or an input cannot be read. With the fault the model prints
0.064 us at ff_hot (`signoff sim signoff/kiskadee.toml model --corner ff_hot` on a patched copy).

### A low-Vt write device drawn in the layout alone left the bench without node names

Cause: with the low-Vt implant drawn over the write device in the layout but not in the cell's schematic,
LVS no longer matched, the extracted netlist kept Magic's own net names (net_0_805_61_315 for a storage
node, no rbl or cref), and every deck of the model bench that probes xcol.xcell0_sn or xcol.rbl stopped.
A fault that ends in a crash is not caught.
Fix: the planted fault write_device_lvt changes the cell's schematic and its layout together, as a
designer who wanted the lower written 0 would, so LVS matches and only the model's rows can see it.

## Sequencer

### The pause counter missed setup at the slow corner

Cause: a 20-bit decrement built from half adders missed setup by 3.6 ns at ss_100C_1v60.
Fix: a counter in 4-bit parts whose borrows are registered a clock ahead, and `ADDER_MAP_FILE` left empty
so that synthesis keeps it.

### WA and D had half a clock

Cause: launched on the falling edge before the clock that raises WE, WA and D missed by 1.46 ns.
Fix: they are launched one clock earlier, timed against the falling edge, from values prepared in
rising-edge registers, so the falling-edge registers only copy (with a multiplexer there they missed by
0.18 ns).

### The tap and pass decision missed setup

Cause: the pass_enable multiplexer and the tap range comparison fed the data path and missed by 0.38 ns.
Fix: the decision is registered, with registered flags for the last count and for each load.

### Icarus 13 reads a known concatenation as unknown

Cause: `$isunknown` on a concatenation returned 1 for known values in Icarus 13.
Fix: the reset test takes the reduction `^value === 1'bx` instead.

### The behavioural macro left out terms of the model

Cause: the first behavioural macro of the sequencer's bench used the reduced leakage and read forms,
without the junction's conductance, which at tt sets the leakage, the write bitline's and read wordline's
coupling, the charge-back floor and the sequencer's own write levels, so its cells barely moved against the
model's.
Fix: `logic/tb/equations.svh` holds one SystemVerilog function for each function of `model/equations.py`
that the bench uses, shared by the macro and the bench's expectation path; against the Python model it
agrees within 0.1 mV on V_SN and RBL (throwaway comparison program, not kept). One planted weak bit was
moved because the new floor hid it at ss_cold, and the integrator settles onto an equilibrium
exponentially, since plain midpoint steps oscillated there.

### The bench time table stopped on the logic benches

Cause: `make times` needs "Total elapsed time" from every run, and the logic's Icarus bench and flow run no
ngspice, so the CI run of 775371c failed in its time table after signoff had finished.
Fix: both logic targets print "Command wall time (seconds)", which the table reads as well.

### An undecided Q corrupted a column's screen result

Cause: the compare of Q with the data written was unknown for an unknown Q, so found_above took an X and
the tap was never loaded again: an X on column 0 at tap 13 before a failure at tap 14 ended as fail_above
0110x and fail_below xxx0x.
Fix: the compare passes only a bit identical to the data, so an unknown Q counts as a failure; the
transistor harness turns an undecided Q into the wrong bit before the sequencer sees it and counts it in
the record. The logic bench injects an unknown Q on column 0 at K_PIN before a wrong bit at tap 14, and
on column 5 at tap 14 before a wrong bit at tap 15 (`make logic-sim`, failures = 0; the former sequencer
gives 6 failures on the same bench).

### The compare's rewrite put the pause counter over setup

Cause: after the compare was rewritten, synthesis built the pause counter's 20-bit end-of-count compare
as a chain of four or3 gates: -0.254 ns of setup slack at the slow corner. A first repair then failed
hold by 0.036 ns on an input-to-counter path.
Fix: each 4-bit part's zero flag is registered with the count, and the compare is a case statement. The
logic is the same clock for clock (a random comparison with the former sequencer over 750,002 clocks and
14 screens, trial bench, not kept); the flow gives 0 violations, setup slack 0.0721 ns and hold slack
0.0981 ns (`make logic-flow`, working copy).

## Transistor run of the screen

### ngspice's stop report landed inside a Verilog line

Cause: the run stops when done rises, and ngspice's report of the stop was written into the middle of a
line that the Icarus wrapper was printing, since both streams shared one log, so the results could not
be read.
Fix: ngspice's errors go to their own file, the wrapper flushes each line, and the reader removes that
report.

### d_cosim starts every output at 0

Cause: at the operating point d_cosim holds every sequencer output at 0 and applies the reset values about
1 ps later, so TAP starts at code 0 and VREF at half the supply.
Fix: none needed: VREF settles during the first writes and the pause, which the 128-clock minimum wait
covers.

### array_rw's runs doubled

Cause: the control block added to array_rw to write column 0's waveforms for the datasheet runs the
transient, and ngspice in batch mode runs the deck's `.tran` again after it: 818 s a run in CI 0669cca
against 410 s in CI 21ad411, with the waveforms written halfway through.
Fix: the block ends with `rusage everything` and `quit` (a small deck confirmed that batch mode runs the
transient again without it and that the `.meas` results are still printed with it).

### Two screen runs came from an older working copy

Cause: the record named commit 8cf193c-dirty for passes 0 and 1 around K_PIN, older than the sequencer
that landed, and those runs had no hash of the committed sequencer.
Fix: the record writer refuses, exiting non-zero with no record written, runs whose sequencer hash is
missing in a run folder, differs between folders, or differs from `logic/kiskadee_screen.sv` as
committed at HEAD; with `--record` it refuses an uncommitted sequencer before any run starts
(`tests/test_screen_record.py`). Every run of the record is made again on the committed sequencer.

