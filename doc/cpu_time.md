# sanctum-key bench CPU time

The table below gives the time of each bench at its slow corner, and the macro's at every corner, on one thread of this machine, against the budget of the plan. The macro's figure is the CPU time that ngspice reports for its transient, and the others are wall times of runs that shared the machine with other simulations, so they are upper figures.

| Bench | Corner | Work | Time | Budget | Run |
|---|---|---|---|---|---|
| offset | slow | 45 searches of 16 trials (40 draws, undrawn, known answer, two two-read searches, two at a fixed 0.1 ns step) and one late-cell trial | 878 s wall | 5 min | CI's run of 23 December 2026, extracted cell |
| noise | slow | two transients and two .noise runs (schematic and extracted) | 8 s wall | 1 min | CI's run of 23 December 2026 |
| macro | slow | as at typ; the first operating point from ngspice's power-on transient (doc/failures.md, entry 16) | transient 2760.5 s CPU, 124,716 Newton iterations, 29,188 time points, no piece run again | 15 min | CI's run of 24 December 2026 (commit dda7d27), extracted cells |
| macro | typ | 64 four-trial classifications, one wake-up and 64 reads in 9 segments | transient 2073.1 s CPU, 101,442 Newton iterations, 22,268 time points, one piece run again | none | CI's run of 24 December 2026 (commit dda7d27), extracted cells |
| macro | fast | as at typ | transient 1860.5 s CPU, 87,125 Newton iterations, 20,494 time points, no piece run again | none | CI's run of 24 December 2026 (commit dda7d27), extracted cells |
| pd | fast | one 8 us transient | 399 s wall | 1 min | CI's run of 23 December 2026, extracted cells |
| macro | slow, earlier | as at typ, schematic cells, edge step 0.15 ns, 40-finger divider | 2833 s CPU (transient 2634 s, 104,582 Newton iterations, 23,434 time points) | 15 min | macro.py with a sign-off-style environment, commit 4edabdf |

The wall times shared the machine with five to eight other simulations. The transient CPU times are the user and system time of the ngspice runs, as the macro bench prints them.

The macro bench at slow is about three times over its budget (2760.5 s against 900 s); its first segment, with the failed stepping and the power-on transient, took 455 s of ngspice analysis time in `signoff sim signoff/sanctum_key.toml macro --corner slow` on commit 09ea56a, and the offset bench about three times. In the macro, each cycle of 1 us takes about 280 time points and 1,300 Newton iterations: about 40 points on the rising edge, 130 while the addressed cell integrates and decides, 60 on the falling edge with the address change, and 40 for the rest. The step pacer sets these (doc/failures.md, entry 11). Two changes were tried and kept or dropped by their counts on one segment of eight cycles at typ: an edge step of 0.15 ns in place of 0.1 ns cut the segment from 11,426 to 10,421 Newton iterations and was kept; a decision window keyed to nodes 3 and 4 in place of nodes 1 and 2 raised it to 12,358 and was dropped. The offset bench grew with the pacer, which takes more points than the 4 ns breakpoints at slow, and with the two searches at a fixed 0.1 ns step.

The pd row has no slow corner, because its row is judged at fast alone.
