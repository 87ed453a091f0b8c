# sanctum-key bench CPU time

## 1 Benches

Every bench prints its own CPU time of one thread. The transistor benches count it from ngspice's `rusage` and from the CPU time of their child processes, the model bench adds its Icarus runs and its own Python, and the flow bench counts OpenROAD's processes. The table below gives each bench and corner before the two-core work (CI's run on commit 73ca8df) and after it, in two runs of CI pinned to two cores (section 2): commit c6c4f4d with other simulation jobs on the machine, and commit 7744cf1, whose benches are the same, on a quiet machine. Each budget of the two-core issue is judged on the later run. All figures are from extracted bit cells.

| Bench | Corner | Before, 73ca8df | c6c4f4d, loaded | 7744cf1, quiet | Budget | Met |
|---|---|---|---|---|---|---|
| macro, transient and classification | typ | 3005.9 s transient, classification part of 905 s | 2679.7 s (2486.8 transient, 192.9 classification) | 1671.5 s (1559.8 transient, 111.7 classification) | 15 min | no |
| macro, transient and classification | slow | 3990.4 s transient, classification part of 905 s | 3493.7 s (3303.3 transient, 190.4 classification) | 2218.3 s (2088.5 transient, 129.8 classification) | 15 min | no |
| macro, transient and classification | fast | 2611.3 s transient, classification part of 905 s | 2589.7 s (2422.5 transient, 167.2 classification) | 1854.5 s (1759.3 transient, 95.2 classification) | 15 min | no |
| offset | typ | 725 s | 245.0 s | 151.3 s | 5 min | yes |
| offset | slow | 951 s | 382.8 s | 219.9 s | 5 min | yes |
| offset | fast | 766 s | 314.9 s | 175.8 s | 5 min | yes |
| column_offset | typ | 605 s | 251.9 s | 158.8 s | 5 min | yes |
| column_offset | slow | 918 s | 289.8 s | 179.0 s | 5 min | yes |
| column_offset | fast | 571 s | 263.6 s | 153.6 s | 5 min | yes |
| model | typ | 769 s | 500.0 s | 298.2 s | 10 min | yes |
| model | slow | 329 s | 280.2 s | 154.1 s | 10 min | yes |
| model | fast | 270 s | 200.7 s | 126.4 s | 10 min | yes |
| pd | fast | 817 s wall | 38.8 s of analysis, 52.0 s wall | 31.9 s of analysis, 41.3 s wall | 1 min | yes |
| flow | none | 911.6 s | 528 s (8.8 min on two threads, 8.8 min wall) | 426 s (7.1 min on two threads, 6.9 min wall) | 10 min | yes |
| planted faults, all together | as listed | about 1,260 s wall | at most 754 s | at most 552 s | 10 min | yes |
| noise | each | 8.7 s at slow | 9.7 / 11.0 / 10.5 s at typ / slow / fast | 6.0 / 6.5 / 6.0 s at typ / slow / fast | none | |
| layout_offset | each | | 12.7 / 15.9 / 11.7 s at typ / slow / fast | 8.6 / 9.8 / 8.0 s at typ / slow / fast | none | |

The faults' figure adds the model bench at typ that short_replica runs again (449.5 s on 7744cf1, 591.7 s on c6c4f4d), divider_on_vdda's pd deck (28.2 s of analysis and 36.4 s wall, against 37.6 and 52.1 s), vote_at_seven's logic bench (1 s wall, against 3 s) and the layout_offset runs of unmirrored_feed_plate (65 s wall at three corners, against 108 s). Together the benches add to about 8,430 s, 2.3 hours, of one thread in the run on 7744cf1, and to about 12,900 s, 3.6 hours, on c6c4f4d, against the issue's sum of 2 hours. The macro alone takes 5,744 s of it on 7744cf1.

Other simulation jobs ran on the machine's other six cores during the run on c6c4f4d, and their load raised the CPU time of every Newton iteration. The run on 7744cf1 took the same Newton iterations and time points wherever this document gives both runs' counts (the macro at slow 91,019 and 20,260, the offset bench at slow 334,234 and at fast 265,121), in 2,088.5 s of transient CPU for the macro at slow against 3,303.3 s, and 219.9 s for the offset bench at slow against 382.8 s. In CI's run on commit ca356db, with three such jobs beside it, the flow took 10.5 minutes of CPU on two threads against 8.8 on c6c4f4d and 5.2 alone (doc/failures.md, entry 22), because its second thread waits busily while both cores are taken. Iterations and time points, not seconds, compare these runs. The offset bench and the planted faults are within their budgets on 7744cf1 and were over them on c6c4f4d, and the macro is over its budget in both, so it stands in signoff/pending.

The column's end dummies of commit c6c4f4d leave the macro's deck unchanged, because the macro and column_offset benches leave them out with the other idle devices, and the macro's Newton iterations and time points equal those of ca356db at every corner. The column_offset bench at slow fell from 27,394 to 26,271 Newton iterations with the idle devices left out.

In the macro, each 1 us cycle takes about 230 time points and 1,100 Newton iterations at typ. About 3,400 PSP instances are evaluated at every iteration, although only one cell evaluates in a cycle, and no solver option moved the cost of an iteration (entry 23). The pd row has no slow corner, because its row is judged at fast alone.

The model bench keeps to its budget through the cell's symmetry. At enrollment each mirror pair is searched on one side and the other takes minus its S, and the clock and tail devices take 0. At typ alone the other side of each pair and the five self-mirrored devices are searched as well, which shows both rules (mirror_asymmetry and self_sensitivity, each 0.0025, the search's resolution). At the other four points only the devices whose S exceeds 0.05 at enrollment (Ma, Mg and Mc) are searched again. Every search after the first at a point bisects a window of 1.6 mV either side of the offset that the model predicts, and takes the full range only where the window's ends do not read 0 and 1, which no search of this run needed.

## 2 CI

CI's run of `.ci/run` on a clean clone of commit 7744cf1, pinned to two cores with an empty HOME (`taskset -c 0,1 env HOME= bash .ci/run`, ../shared beside the clone), ran from 12:58:48 to 14:14:42 on 25 December 2026, 75.9 minutes. It exited 0 with SIGNOFF PASS for signoff/sanctum_key.toml, signoff/sk_bitcell.toml and signoff/sk_column.toml, with 293 unit tests passed and all four planted faults caught (divider_on_vdda 2430.56 nA, short_replica 4.595 mV rms, vote_at_seven 39 checks, unmirrored_feed_plate 1.425 to 2.5125 mV). That is within the issue's 100 minutes. No other simulation job was running when it started, and the load average read 2.0 and 2.8 at the two checks made during it. Commit 7744cf1 differs from c6c4f4d only in doc/, README.md and signoff/pending. Its phases are given in the table below. The three configurations run side by side, and within signoff/sanctum_key.toml the benches run first, at their corners side by side, and the planted faults after them.

| Phase | Start | End | Wall time |
|---|---|---|---|
| build from source and unit tests (293 tests) | 12:58:48 | 12:58:57 | 9 s |
| signoff/sk_bitcell.toml (DRC, LVS, extraction, layout_offset, one fault) | 12:58:57 | 13:01:17 | 140 s |
| signoff/sk_column.toml (DRC, LVS, extraction, column_offset) | 12:58:57 | 13:08:55 | 598 s |
| signoff/sanctum_key.toml, benches | 12:58:57 | 14:07:06 | 4089 s |
| signoff/sanctum_key.toml, faults (three) | 14:07:06 | 14:14:42 | 456 s |

The same command on a clean clone of commit c6c4f4d ran from 01:20:40 to 03:13:55 on 25 December 2026, 113.3 minutes, and also exited 0 with SIGNOFF PASS for every configuration. Two other simulation jobs shared the machine with it for its first 75 minutes. Its phases are given in the table below.

| Phase | Start | End | Wall time |
|---|---|---|---|
| build from source and unit tests (293 tests) | 01:20:40 | 01:20:48 | 8 s |
| signoff/sk_bitcell.toml (DRC, LVS, extraction, layout_offset, one fault) | 01:20:48 | 01:24:19 | 211 s |
| signoff/sk_column.toml (DRC, LVS, extraction, column_offset) | 01:20:48 | 01:37:46 | 1018 s |
| signoff/sanctum_key.toml, benches | 01:20:48 | 03:03:52 | 6182 s |
| signoff/sanctum_key.toml, faults (three) | 03:03:52 | 03:13:55 | 603 s |

The same command on a clean clone of commit ca356db, without the end dummies, ran from 23:06:31 on 24 December to 01:15:08, 128.6 minutes, and also exited 0 with SIGNOFF PASS for every configuration. Three other simulation jobs shared the machine with it throughout. Its figures are those of the run on c6c4f4d, except the column's, which had no end dummies.

A quiet two-core machine finishes CI within 100 minutes, and a loaded one did not. The benches still add to 2.3 hours of one thread against the issue's 2, and the macro's three corners take 1.6 hours of it against 45 minutes. The 8-core figure, against the specification's aim of 30 minutes, was not measured in this work. CI's time stands in signoff/pending as ci_time, and the macro's budget as macro_cpu.
