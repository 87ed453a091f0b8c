# sanctum-key bench CPU time

The table below gives the CPU time of each bench at one corner on one thread of this machine, against the budget of the plan. The figures are the user time of the bench process and its ngspice runs. Every run shared the machine with three to six other simulations, which slows each one (the macro's Newton iteration took 21 to 25 ms loaded, against about 12 ms measured with the machine otherwise idle), so the times are upper figures.

| Bench | Corner | Work | CPU time | Budget | Run |
|---|---|---|---|---|---|
| offset | slow | 45 searches (40 draws, undrawn, known answer, two two-read searches, two at a fixed 0.1 ns step) and one late-cell trial | 707 s | 5 min | offset.py with a sign-off-style environment, schematic, commit 4edabdf |
| noise | slow | one transient and one .noise | 3 s | 1 min | noise.py at the slow_cold crossing, schematic (doc/crossings.md) |
| macro | slow | 64 four-trial classifications, one wake-up and 64 reads in 9 segments | 2833 s (transient 2634 s, 104,582 Newton iterations, 23,434 time points, no segment run again) | 15 min | macro.py with a sign-off-style environment, schematic, commit 4edabdf |
| macro | typ | as at slow | 1928 s (transient 1811 s, 86,678 Newton iterations, 18,895 time points, no segment run again) | none | macro.py with a sign-off-style environment, schematic, edge step 0.15 ns |
| macro | fast | as at slow | 2380 s (transient 2239 s, 108,437 Newton iterations, 21,159 time points, four pieces run again) | none | macro.py with a sign-off-style environment, schematic, commit 4edabdf |
| pd | fast | one 8 us transient | 85 s | 1 min | `signoff sim ... pd --corner fast`, schematic, earlier commit be3dfe0 |

The macro bench is three times over its budget and the offset bench more than twice. In the macro, each cycle of 1 us takes about 280 time points and 1,300 Newton iterations: about 40 points on the rising edge, 130 while the addressed cell integrates and decides, 60 on the falling edge with the address change, and 40 for the rest. The step pacer sets these (doc/failures.md, entry 11). Two changes were tried and kept or dropped by their counts on one segment of eight cycles at typ: an edge step of 0.15 ns in place of 0.1 ns cut the segment from 11,426 to 10,421 Newton iterations and was kept; a decision window keyed to nodes 3 and 4 in place of nodes 1 and 2 raised it to 12,358 and was dropped. The offset bench grew with the pacer, which takes more points than the 4 ns breakpoints at slow, and with the two searches at a fixed 0.1 ns step.

The pd row has no slow corner, because its row is judged at fast alone.
