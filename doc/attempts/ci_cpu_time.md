# ci_cpu_time

CI must stay within 150 CPU-minutes (user and system time of `.ci/run` and all it starts, from
`/usr/bin/time`), so that it also ends within 120 minutes on a two-core machine. The margin bench's 150
locked runs (30 fixed-seed samples at five corners, each of the sixteen-column array with every device's
own mismatch) are most of it.

| attempt | change | CI CPU time | run |
|---|---|---|---|
| 1 | margin on sixteen columns, 22 full read cycles a run (two writes, two reads at K_PIN, nine search reads a side) | about 300 CPU-minutes for the margin runs alone (116 s a run alone, 127 s among eight) | trial runs of the margin deck at tt, extrapolated to 150 runs |
| 2 | compact re-reads (RE and SAE falling and PRE rising at one edge), windows by side (four reads for a 0, five for a 1), tap decoder as rails in this bench, a 2 ns step cap | 254 and 261 CPU-minutes, 70 s a margin run among eight | `.ci/run` on clean clones of 21ad411 and e165a01 |
| 3 | `.options bypass=1` on the margin deck | no gain (188 s with it, 192 s without, six runs at once) and a wrong search in one run of ten, so not kept | trial runs at tt on a copy of the deck |
| 4 | as 2, with the model, the sequencer's bench and flow and their faults added, and a waveform window on array_rw | 308 CPU-minutes, 45 minutes on 8 cores; array_rw 818 s a run against 410 s | `.ci/run` on a clean clone of 0669cca |
| 5 | as 4, array_rw's waveform block ending with `quit`, so batch mode runs its transient once | 286 CPU-minutes, 43 minutes on 8 cores; array_rw 430 s a run | `.ci/run` on a clean clone of 6f78b35 |

In attempt 2 a margin run spends 49 s in ngspice's transient at tt: 5281 Newton iterations over 1045 time
points on 9176 equations, 33 s of it loading the devices (CI 21ad411, `margin/tt_sample_1/run.log`). The
load time is about 4 us a MOSFET an iteration, the ordinary cost of a BSIM4 evaluation, so what is left
needs fewer iterations (fewer reads a run, a coarser offset search) or fewer transistors per run; neither
keeps the margin rows as the specification defines them (every column's offset in situ, 30 samples).

Attempt 4 is not a cut: it shows what the model (80 s a corner), the sequencer's flow (266 s on two
threads) and the doubled array_rw runs added. The array_rw deck's control block that writes column 0's
waveforms appears to make ngspice run the transient twice in batch mode (the tt run wrote its waveforms 7
minutes into 14); attempt 5 ends the block with `quit`.
