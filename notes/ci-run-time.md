# CI run time above 30 minutes

## Seen
Run S4 (`.ci/run` on a clean clone of commit ab3a9d6) took 2,146 s, against the 30 minutes that CI aims at. The spec check of signoff/ormcap.toml took 1,710 s and the faults check, which starts after it, 387 s. The command benches of the spec check used 12,407 s of CPU over the five corners, 25.8 minutes of the 8 cores, and ch_tran alone 7,410 s of it (1,342 to 1,565 s a corner).

## Cause
ch_tran simulates 1.1 ms of the whole channel with both extracted multipliers and the sampler at 1 MS/s, so that one cycle of the 1 kHz tone gives the 1,000 samples of the THD and gain rows after 100 us of settling. In the run with a 100 ns step ceiling at tt, 121,000 of its 134,000 time points fell within 50 ns of the 2,200 edges of the sampling clock, about 55 points an edge, where the switch and its clock inverter set the time step. The record's cost is therefore fixed by the number of sampling edges, not by the step ceiling. The faults check reruns drv_settle at five corners on two workers for the sampler fault, which sets its 387 s.

## Attempts
| Attempt | Result |
|---|---|
| Step ceiling of ch_tran raised from 20 ns to 100 ns | Adopted. 25 % fewer points, 22.1 min at tt run alone, the same gain and 0.03 dB of THD. In run S4 ch_tran took 22 to 26 min a corner with the other benches beside it. |
| trtol = 20, chgtol = 1e-13 or method = gear, each on a 30 us window of ch_tran at tt | 26.7 s, 25.9 s and 36.8 s against 29.8 s. Not adopted: the gain of at most 13 % would not reach 30 minutes, and each loosens the error control on the held sample. |
| Trim search sweeps at 10 points a decade in place of 40 | 22.2 s against 21.4 s. The 16 operating points, not the sweeps, set its time, so no gain. |

## Fix
None was made to ch_tran. Halving the CPU of the record would need fewer sampling edges in the simulated time, which the THD row's one cycle at 1 MS/s does not allow, or a shorter faults check.

## Run S5
Run S5 (`.ci/run` on a clean clone of commit 7c80ffb, with nothing else started on the machine) took 1,174 s: 913 s for the spec check of signoff/ormcap.toml and 213 s for its faults check. ch_tran took 579 to 683 s a corner, read from the times of its run folders, against 1,342 to 1,565 s in run S4, with the same step ceiling. Why it ran faster than in S4 was not split out: the channel gained the pole before ota_buf since S4, and what else ran on the machine during S4 is not recorded. The 30 minutes are met in S5, so the row left signoff/pending.

Run S6 (commit 84e0a4d) took 1,145 s: 895 s for the spec check of signoff/ormcap.toml and 198 s for its faults check.

Run S7 (commit c1ffbe4) took 952 s: 736 s for the spec check of signoff/ormcap.toml and 176 s for its faults check.
