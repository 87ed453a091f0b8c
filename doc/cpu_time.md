# sanctum-key bench CPU time

## 1 Benches

The table below gives the work and time of each bench against the budget of the plan, on one thread of this machine, from CI's run of `.ci/run` on a clean clone of commit 5dc24ae (24 December 2026, extracted bit cells). The macro's figure is the CPU time that ngspice reports for its transient, and the model's is the CPU time of its ngspice and Icarus runs. Wall times were measured while the bench shared the machine with the other benches, so they are upper figures.

| Bench | Corner | Work | Time | Budget |
|---|---|---|---|---|
| offset | slow | 45 searches of 16 trials (40 draws, undrawn, known answer, two two-read searches, two at a fixed 0.1 ns step) and one late-cell trial | 1294 s wall | 5 min |
| noise | slow | two transients and two .noise runs (schematic and extracted) | 16 s wall | 1 min |
| macro | slow | 64 four-trial classifications, one wake-up and 64 reads in 9 segments; the first operating point from ngspice's power-on transient (doc/failures.md, entry 16) | transient 3990.4 s CPU, 124,716 Newton iterations, 29,188 time points, no piece run again | 15 min |
| macro | typ | as at slow, without the power-on transient | transient 3005.9 s CPU, 101,442 Newton iterations, 22,268 time points, one piece run again | none |
| macro | fast | as at typ | transient 2611.3 s CPU, 87,125 Newton iterations, 20,494 time points, no piece run again | none |
| pd | fast | one 8 us transient | 817 s wall | 1 min |
| model | typ | 31 searches at enrollment (the mirror and self-mirrored devices included), 4 at each other point, 40 draws, five noise estimates, 201 Icarus runs | 676.9 s CPU (354.7 s for the parameters) | 10 min |
| model | slow | 15 searches at enrollment, 4 at each other point, five noise estimates, 200 Icarus runs | 400.7 s CPU | 10 min |
| model | fast | as at slow | 309.5 s CPU | 10 min |
| logic | none | two Icarus compiles and runs | 2 s wall | none |
| flow | none | the OpenROAD flow of sk_averager on two threads | 15.1 min CPU, 9.1 min wall | none |

The macro's Newton iterations and time points equal those of CI's run on commit dda7d27 at every corner, while its CPU time rose by 31 to 45 %, because this run shared the machine with more simulations (section 2). The iteration counts, not the seconds, compare runs. The macro bench is over its budget at every corner, and the model bench at typ is over its 10 minutes by 77 s. Both stand in signoff/pending under ci_time.

In the macro, each cycle of 1 us takes about 280 time points and 1,300 Newton iterations: about 40 points on the rising edge, 130 while the addressed cell integrates and decides, 60 on the falling edge with the address change, and 40 for the rest. The step pacer sets these (doc/failures.md, entry 11). The pd row has no slow corner, because its row is judged at fast alone.

The model bench keeps to its budget at slow and fast through the cell's symmetry. At enrollment each mirror pair is searched on one side and the other takes minus its S, and the clock and tail devices take 0. At typ alone the other side of each pair and the five self-mirrored devices are searched as well, which shows both rules (mirror_asymmetry and self_sensitivity, each 0.0025, the search's resolution) at a cost of 16 searches. At the other four points only the devices whose S exceeds 0.05 at enrollment (Ma, Mg and Mc) are searched again. Every search after the first at a point bisects a window of 1.6 mV either side of the offset that the model predicts, and takes the full range only where the window's ends do not read 0 and 1, which no search of this run needed. The 40 draws at typ are 320 trials, about 40 % of the bench, and repeat the offset bench's searches, because benches share no results. A first version with windows of 3.2 mV and two reads in use per point took 671.4 s at typ for 805 trials. Windows of 1.6 mV cut the trials to 729, yet took 709.1 s while the machine was busier, and one read in use per point in place of two then gave the 676.9 s above (`signoff sim signoff/sanctum_key.toml model --corner typ` for the first two).

## 2 CI

CI's run on commit 5dc24ae took 89 minutes (05:08:07 to 06:37:29) from the start of `.ci/run` to its last line, against the specification's aim of 30 minutes. Its phases are given in the table below. CI's run on commit a4eebe4, whose decks are those of 5dc24ae, took 88.5 minutes (06:47:29 to 08:15:59) with the same figures and the same Newton iterations of the macro at every corner, and ended in SIGNOFF PASS for every configuration. The three configurations run side by side, and within signoff/sanctum_key.toml the benches run first, at their corners side by side, and the planted faults after them.

| Phase | Start | End | Wall time |
|---|---|---|---|
| build from source and unit tests (224 tests) | 05:08:07 | 05:08:13 | 6 s |
| signoff/sk_bitcell.toml (DRC, LVS, extraction, layout_offset, one fault) | 05:08:13 | 05:10:39 | 146 s |
| signoff/sk_column.toml (DRC, LVS, extraction, column_offset) | 05:08:13 | 05:28:12 | 1199 s |
| signoff/sanctum_key.toml, benches | 05:08:13 | 06:23:49 | 4536 s |
| signoff/sanctum_key.toml, faults (three) | 06:23:49 | 06:37:29 | 819 s |

The aim is out of reach on this machine with the present benches. Their work in this run adds to about 6 hours of one thread: the macro transients 9,607 s of CPU and their classifications 905 s, the offset benches 3,510 s and the column's benches 2,948 s of wall time, the model benches 1,387 s and the flow 906 s of CPU, the pd deck 817 s and the faults about 1,260 s of wall time. Spread perfectly over the 8 cores, that is at least 45 minutes, and the macro bench at slow, whose 9 segments must follow one another, took 75 minutes of wall time by itself. Within the present benches the configurations were moved side by side, which saves the 20 minutes of the column; the faults follow the benches, as sign-off runs them.

Three attempts at CI's time are recorded. On the macro, two changes were tried and kept or dropped by their counts on one segment of eight cycles at typ: an edge step of 0.15 ns in place of 0.1 ns cut the segment from 11,426 to 10,421 Newton iterations and was kept, and a decision window keyed to nodes 3 and 4 in place of nodes 1 and 2 raised it to 12,358 and was dropped. The model bench was cut by the cell's symmetry and by narrow search windows (section 1). The configurations were moved side by side, so that CI's run on commit dda7d27, 73 minutes with them one after another and no model, logic or flow bench, became 89 minutes with all of them. The aim stands in signoff/pending as ci_time.
