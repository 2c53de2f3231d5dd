# Retention screen on transistors

This page is written by `benches/screen/screen.py` (`make screen-transistor`). The sequencer `logic/kiskadee_screen.sv` runs in Icarus inside ngspice (d_cosim) and drives the whole macro, with the sixteen columns extracted by Magic and every other block as its schematic. Each pass is its own ngspice run. A failing tap of 16 means that the column did not fail ("none").

| item | value |
|---|---|
| command | `python3 benches/screen/screen.py --netlist build/screen/model/spec/model/tt --out build/screen/run --pause-cycles 128 --taps 12-15 --taps 0-4:0,2 --jobs 6 --record doc/screen-run.md` |
| commit | `90ddc04` |
| sequencer | `logic/kiskadee_screen.sv`, SHA-256 f7e3e353d01154c46e7f40f02d9b4e4e2da8edcd1670191950b0c0f01c82dd60 |
| date | 2026-12-26 |
| corner | tt, netlist and models from `build/screen/model/spec/model/tt` |
| pause | 128 clocks, 0.512 us |
| taps | 12 to 15, visited as 13, 14, 12, 15, passes 0, 1, 2, 3; 0 to 4, visited as 4, 3, 2, 1, 0, passes 0, 2 |
| passes | 0 is checkerboard, D = 0x0000; 1 is checkerboard, D = 0xFFFF; 2 is inverse, D = 0x0000; 3 is inverse, D = 0xFFFF |
| simulated time | 36.42 us over 6 runs |
| CPU time | 22389 s of ngspice with Icarus, 6 runs, 6 at a time |
| model | `python3 -m model.screen --params build/screen/model/spec/model/tt/model_params.json --pause-us 0.512 --tap-low 12 --tap-high 15 --passes 0,1,2,3`; `python3 -m model.screen --params build/screen/model/spec/model/tt/model_params.json --pause-us 0.512 --tap-low 0 --tap-high 4 --passes 0,2`, with the parameters of the model bench's run in build/screen/model/spec/model/tt |

## Failing taps

You read each column's lowest failing tap at or above K_PIN and highest at or below it, over the passes run, from the transistor run and from the model for the same pause and taps.

| column | fail_above, transistors | fail_below, transistors | fail_above, model | fail_below, model | agree |
|---|---|---|---|---|---|
| 0 | none | 2 | none | 0 | no |
| 1 | none | 2 | none | 0 | no |
| 2 | none | 2 | none | 0 | no |
| 3 | none | 2 | none | 0 | no |
| 4 | none | 2 | none | 0 | no |
| 5 | none | 2 | none | 0 | no |
| 6 | none | 2 | none | 0 | no |
| 7 | none | 2 | none | 0 | no |
| 8 | none | 2 | none | 0 | no |
| 9 | none | 2 | none | 0 | no |
| 10 | none | 2 | none | 0 | no |
| 11 | none | 2 | none | 0 | no |
| 12 | none | 2 | none | 0 | no |
| 13 | none | 2 | none | 0 | no |
| 14 | none | 2 | none | 0 | no |
| 15 | none | 2 | none | 0 | no |

## Disagreements and open points

Columns 0 to 15: the transistors give none and 2, the model none and 0.

Failed and undecided bits of each pass and tap:

| pass | tap | failed bits | undecided bits | rows | columns |
|---|---|---|---|---|---|
| 0 | 2 | 128 | 0 | 0 to 15 | 0 to 15 |
| 0 | 1 | 128 | 0 | 0 to 15 | 0 to 15 |
| 0 | 0 | 128 | 0 | 0 to 15 | 0 to 15 |
| 2 | 2 | 128 | 0 | 0 to 15 | 0 to 15 |
| 2 | 1 | 128 | 0 | 0 to 15 | 0 to 15 |
| 2 | 0 | 128 | 0 | 0 to 15 | 0 to 15 |
