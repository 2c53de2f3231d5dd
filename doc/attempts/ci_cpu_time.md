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
| 6 | margin searches of three reads of 1 and two of 0 (was five and four) with reserve reads run only where a search found no read of its stored bit; array_rw and pin_timing with a 2 ns step cap (was 0.5 ns) | 158.4 CPU-minutes, 24.8 minutes on 8 cores; margin 33.8 s a run, array_rw 316 s | `.ci/run` on a clean clone of f2b0423 |
| 7 | as 6, the reads of 1 taking their window and number from the deck's temperature: two at 27 and 105 C, three at -40 C | 141.7 CPU-minutes, 23.0 minutes on 8 cores, margin 29.4 s a run (CI 30c3fb8); 150.7 CPU-minutes, 23.4 minutes, margin 31.4 s a run, on the same decks (CI 0fe3370); 152.9 CPU-minutes, 24.5 minutes (CI 6094239) | `.ci/run` on clean clones of 30c3fb8, 0fe3370 and 6094239 |
| 8 | as 7, with the release block's bench (5 runs) and two more read cycles in read_energy (a strobe and a read in which every Q rises) | 273.1 CPU-minutes, 42.8 minutes on 8 cores; margin 60.6 s a run, array_rw 479 s, blk_decoder4 29.8 s on an unchanged deck (15.4 s in CI 0fe3370) | `.ci/run` on a clean clone of 90ddc04 |

In attempt 2 a margin run spends 49 s in ngspice's transient at tt: 5281 Newton iterations over 1045 time
points on 9176 equations, 33 s of it loading the devices (CI 21ad411, `margin/tt_sample_1/run.log`). The
load time is about 4 us a MOSFET an iteration, the ordinary cost of a BSIM4 evaluation, so what is left
needs fewer iterations (fewer reads a run, a coarser offset search) or fewer transistors per run; neither
keeps the margin rows as the specification defines them (every column's offset in situ, 30 samples).

Attempt 4 is not a cut: it shows what the model (80 s a corner), the sequencer's flow (266 s on two
threads) and the doubled array_rw runs added. The array_rw deck's control block that writes column 0's
waveforms appears to make ngspice run the transient twice in batch mode (the tt run wrote its waveforms 7
minutes into 14); attempt 5 ends the block with `quit`.

Trials on copies of CI f2b0423's run folders, with signoff's start-up file, before attempt 7:
- Eight margin runs at once took 31 to 34 s of user time each, one alone 37 s: running eight at once
  does not inflate the CPU time.
- The step caps no longer bind: array_rw at tt with a 2, 5 or 10 ns cap took 5929, 5926 and 5926 time
  points; read_energy (tt) and read_access (ss_cold) with a 2 ns cap in place of 0.5 ns took as long; the
  margin deck with a 5 ns cap took 3 % fewer iterations.
- In array_rw a read costs about 530 Newton iterations and a write about 260, so its 32 reads are two
  thirds of a run (rusage at stops on a copy of the tt deck).
- The model's read runs with a 0.2 ns cap in place of 20 ps took half the time (18.8 s against 38.4 s at
  tt) but moved CREF at the decision by up to 4.6 mV, as much as the kick they measure; blk_sense_amp
  with the same cap moved t_SA by 29 ps (0.702 to 0.731 ns). Neither was kept.
- blk_sense_amp with a 0.2 ns cap on its threshold search alone moved sense_offset_sigma from 5.41 to
  5.76 mV over the 30 samples at tt (`signoff sim ... blk_sense_amp --corner tt`); not kept.
- `.options noopiter` on the margin deck saved the 101 iterations of a failed direct operating point in
  runs that needed gmin stepping (85 of 150) with the same results; not kept, for about a minute of CI.

Attempt 7 met the budget in one run and missed it by 0.7 CPU-minutes in the next, on the same decks.
The benches that attempts 6 and 7 share unchanged (array_rw, retention, read_energy, model, pin_timing,
read_access, write) ran 5 to 21 % slower in attempt 6's run than in CI 30c3fb8, so this machine's speed on
the day moves CI's CPU time by about a tenth, and CI now lies at the budget. What is left to cut is about a
minute a trial above (noopiter, a narrower threshold window in blk_sense_amp, fewer fine retention rows);
a cut of a tenth needs fewer margin or array_rw runs or reads, which the locked rows set.

Attempt 8 is not a cut. On the host of CI 90ddc04 every bench ran slower, the unchanged ones too:
blk_decoder4 took 29.8 s a run against 15.4 s in CI 0fe3370, and the same deck of the commit before ran
alone in 23.4 s on this host afterwards. The new block bench (173 s) and the longer read_energy runs
(820 s against 421 s) add about 5 CPU-minutes of the rise; the rest is the host. At this speed a 2-core
machine would need about 137 minutes, over its 120-minute limit, so the margin bench's cost per run is
what must come down next, by fewer Newton iterations per re-read rather than fewer runs or reads.

Trials on a copy of CI 90ddc04's margin run at tt, sample 1, three at once beside the screen's
transistor runs: `.options reltol=2e-3` took 3163 Newton iterations against 3475 (9 % fewer) and moved
the margins by up to 5.5 mV; `method=gear` left 17 flips bounded on one side against 1. Neither was
kept: the first saves about 14 CPU-minutes of the 273 on this host, the second loses the searches.

Not a cut: CI 89603af adds bench `read_ones`, the whole macro's worst read of a 1 at ss_cold and sf_cold
in eight runs (2091 s, about 35 CPU-minutes), and took 262.5 CPU-minutes and 40.9 minutes on a host on
which blk_decoder4 ran 26.4 s a run and the margin bench 48.9 s a run (60.6 s in CI 90ddc04, before its
reads took D opposite the data). A 2-core machine of this speed would need about 131 minutes.
