# Model failing taps

Each entry is the first tap at which a bit reads wrong above K_PIN and below it (above / below), from the Python model, not from transistors. A failure at K_PIN counts on both sides, and none means that no tap from 0 to 15 fails. The bit is written as the sequencer writes it (checkerboard, WE high for two clocks) and its write bitline is held at D through the pause; the read follows the sequencer's timing at 250 MHz, with the other rows of its column holding the checkerboard.

The parameters come from CI 0669cca (`.ci/run` on a clean clone of commit 0669cca, bench `model` at the five corners). You can repeat one entry with `python3 -m model.screen --params PARAMS.json --pause-us P --tap-low 0 --tap-high 15 --passes 0,1`.

## tt

Parameters from the model run at tt in `build/signoff/kiskadee/spec/model/tt`.

| pause (us) | 1, D = 0 | 1, D = 1 | 0, D = 0 | 0, D = 1 |
|---|---|---|---|---|
| 1 | none / 0 | none / 0 | none / none | none / none |
| 2 | none / 0 | none / 0 | none / none | none / none |
| 5 | none / 0 | none / 0 | none / none | none / none |
| 10 | none / 0 | none / 0 | none / none | none / none |
| 20 | none / 0 | none / 0 | none / none | none / none |
| 50 | none / 0 | none / 0 | none / none | none / none |
| 100 | none / 0 | none / 0 | none / none | none / none |
| 200 | none / 0 | none / 0 | none / none | none / none |
| 500 | none / 0 | none / 0 | none / none | none / none |
| 1000 | none / 0 | none / 0 | none / none | none / none |
| 2000 | none / 0 | none / 0 | none / none | none / none |
| 5000 | none / 0 | none / 0 | none / none | none / none |
| 10000 | none / 0 | none / 0 | none / none | none / none |

## ss_cold

Parameters from the model run at ss_cold in `build/signoff/kiskadee/spec/model/ss_cold`.

| pause (us) | 1, D = 0 | 1, D = 1 | 0, D = 0 | 0, D = 1 |
|---|---|---|---|---|
| 1 | none / 6 | none / 4 | none / none | none / none |
| 2 | none / 6 | none / 4 | none / none | none / none |
| 5 | none / 6 | none / 4 | none / none | none / none |
| 10 | none / 6 | none / 4 | none / none | none / none |
| 20 | none / 6 | none / 4 | none / none | none / none |
| 50 | none / 6 | none / 4 | none / none | none / none |
| 100 | none / 6 | none / 4 | none / none | none / none |
| 200 | none / 6 | none / 4 | none / none | none / none |
| 500 | none / 6 | none / 4 | none / none | none / none |
| 1000 | none / 6 | none / 4 | none / none | none / none |
| 2000 | none / 6 | none / 4 | none / none | none / none |
| 5000 | none / 6 | none / 5 | none / none | none / none |
| 10000 | none / 6 | none / 5 | none / none | none / none |

## ff_hot

Parameters from the model run at ff_hot in `build/signoff/kiskadee/spec/model/ff_hot`.

| pause (us) | 1, D = 0 | 1, D = 1 | 0, D = 0 | 0, D = 1 |
|---|---|---|---|---|
| 1 | none / 2 | none / 2 | none / none | none / none |
| 2 | none / 2 | none / 2 | none / none | none / none |
| 5 | none / 2 | none / 2 | none / none | none / none |
| 10 | none / 2 | none / 2 | none / none | none / none |
| 20 | none / 1 | none / 2 | none / none | none / none |
| 50 | none / 1 | none / 1 | none / none | none / none |
| 100 | none / 1 | none / 1 | none / none | none / none |
| 200 | none / 0 | none / 1 | none / none | none / none |
| 500 | none / 0 | none / 1 | none / none | none / none |
| 1000 | none / 0 | none / 1 | none / none | none / none |
| 2000 | none / 0 | none / 1 | none / none | 13 / 13 |
| 5000 | none / 0 | none / 1 | 13 / 13 | 13 / 13 |
| 10000 | none / 0 | none / 1 | 13 / 13 | 13 / 13 |

## sf_cold

Parameters from the model run at sf_cold in `build/signoff/kiskadee/spec/model/sf_cold`.

| pause (us) | 1, D = 0 | 1, D = 1 | 0, D = 0 | 0, D = 1 |
|---|---|---|---|---|
| 1 | none / 5 | none / 3 | none / none | none / none |
| 2 | none / 5 | none / 3 | none / none | none / none |
| 5 | none / 5 | none / 3 | none / none | none / none |
| 10 | none / 5 | none / 3 | none / none | none / none |
| 20 | none / 5 | none / 3 | none / none | none / none |
| 50 | none / 5 | none / 3 | none / none | none / none |
| 100 | none / 5 | none / 3 | none / none | none / none |
| 200 | none / 5 | none / 3 | none / none | none / none |
| 500 | none / 5 | none / 3 | none / none | none / none |
| 1000 | none / 5 | none / 3 | none / none | none / none |
| 2000 | none / 6 | none / 4 | none / none | none / none |
| 5000 | none / 6 | none / 4 | none / none | none / none |
| 10000 | none / 6 | none / 5 | none / none | none / none |

## fs_hot

Parameters from the model run at fs_hot in `build/signoff/kiskadee/spec/model/fs_hot`.

| pause (us) | 1, D = 0 | 1, D = 1 | 0, D = 0 | 0, D = 1 |
|---|---|---|---|---|
| 1 | none / 1 | none / 1 | none / none | none / none |
| 2 | none / 0 | none / 1 | none / none | none / none |
| 5 | none / 0 | none / 1 | none / none | none / none |
| 10 | none / 0 | none / 1 | none / none | none / none |
| 20 | none / 0 | none / 0 | none / none | none / none |
| 50 | none / none | none / 0 | none / none | none / none |
| 100 | none / none | none / 0 | none / none | none / none |
| 200 | none / none | none / 0 | none / none | none / none |
| 500 | none / none | none / 0 | none / none | none / none |
| 1000 | none / none | none / 0 | none / none | 13 / 13 |
| 2000 | none / none | none / 0 | none / none | 13 / 13 |
| 5000 | none / none | none / 0 | none / none | 13 / 13 |
| 10000 | none / none | none / 0 | 13 / 13 | 13 / 13 |
