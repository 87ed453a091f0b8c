# sanctum-key bench CPU time

The table below gives the CPU time of each bench at one corner on one thread of this machine, against the budget of the plan. The figures are the user time of the bench process and its ngspice runs.

| Bench | Corner | Work | CPU time | Budget | Run |
|---|---|---|---|---|---|
| offset | slow | 42 searches (40 draws, undrawn, known answer) and one late-cell trial | 245 s | 5 min | offset.py standalone with the sign-off header, schematic |
| noise | slow | one transient and one .noise | 5 s | 1 min | noise.py standalone with the sign-off header, schematic |
| macro | slow | 64 four-trial classifications, one wake-up and 64 reads | 265 s until the transient stopped at 2.75 us; whole run not measured | 15 min | `signoff sim ... macro --corner slow`, schematic |
| pd | fast | one 20 us transient | 85 s | 1 min | `signoff sim ... pd --corner fast`, schematic |

The pd row has no slow corner, because its row is judged at fast alone. It is over its budget by 25 s.

The macro classification took about 2 minutes of that time. The macro transient costs about 17 ms for each Newton iteration of its 3,145 transistors, almost all of it in the evaluation of the PSP devices. Its time steps are set by the breakpoints of the bench (doc/failures.md, entries 6 and 7).
