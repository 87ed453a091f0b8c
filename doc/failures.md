# sanctum-key design failures

Each entry gives what failed, its cause and the fix. Figures name the run that made them and are schematic figures.

## 1 Input pair far faster than the replica ratio

First cut with the input pair at W/L = 0.6/0.22 um (two fingers) and a replica of 40 fingers of 0.3/0.22 um. At typical, node 1 fell in 13 ns instead of the 80 ns that the replica ratio gives (single-cell transient, typ).

Cause: at L = 0.22 um the pair, at a drain voltage near VDD, carries several times the current of the diode replica at Vds = VCM (drain-induced barrier lowering), so the ratio no longer sets the pair current.

Fix: input pair and replica fingers at L = 0.45 um (pair 0.3/0.45 um, WL = 0.135 um2, the same mismatch).

## 2 Noise estimate over budget at fast

With only the devices and 0.5 fF of wire on nodes 1 and 2, the noise estimate was 0.57, 0.65 and 0.56 mV rms at typ, fast and slow (noise bench, schematic), above the 0.6 mV budget at fast.

Cause: about 1 fF on each integrating node, so the integrated charge C dV was under 1 fC and the shot noise of the pair, sqrt(2q/(C dV)) / (gm/Id), was large.

Fix: a 1.2 x 1.2 um cap_cmim on each of nodes 1 and 2. The estimate fell to 0.40, 0.46 and 0.38 mV, and the integration window grew from 28 to 59 ns at typ.

## 3 Undrawn cell metastable at vd = 0

The first bisection trial of the undrawn cell lands on vd = 0 exactly, where the symmetric schematic cell stays metastable (nodes 3 and 4 both at 0.45 V at the sample time).

Cause: a perfectly symmetric circuit has no preferred side in simulation.

Fix: the search grid is offset by half a step (ends at -102.375 and +102.425 mV), so no trial lands on 0. Any unresolved trial still fails the bench.

## 4 Bisection read a destroyed vector

The first offset searches converged to the end of the range. The control loop freed the transient plot before testing the measured Q, so the test read nothing and always took the else branch.

Fix: the plot is destroyed after the branch. The bench also replays every search in Python and fails when a trial is off the bisection.

## 5 Coarse time steps shift the offset

With a maximum step of 5 to 10 ns the offset of draw mc01 at slow moved by up to 2 mV against a 0.5 ns reference (14.1 mV), and with Gear integration at 10 ns the latch failed to regenerate at all.

Cause: the local truncation error test works on absolute node voltages, so it does not hold the millivolt difference between nodes 1 and 2 during the slow discharge.

Fix: every cell trial and the macro transient run with a 1 ns maximum step (mc01 then reads 14.1 mV, within 0.1 mV of the reference).

## 6 Macro transient stopped with "timestep too small"

The first macro transients stopped at the release of PD or at a clock edge, with ngspice reporting a step of 1e-20 s at an unrelated bench node. Three causes were found, each by a run that failed and a run that passed.

- ADDR corners were written at the falling edge's own times, and the tick breakpoints (entry 7) at the clock's own corners. Two breakpoints that differ only by rounding leave ngspice a step it cannot take. ADDR now moves 0.1 ns after the clock corner, as a flip-flop's output would, and the ticks sit 1 ns off the corners.
- A step of 0.7 ns taken while VDDA_SW rose from 0.2 to 0.6 V left no converging point, and every smaller step after it failed too. The same happened across a clock fall. The macro bench now places 1 ns breakpoints for 150 ns after PD is released and for 40 ns after each clock fall.
- With Gear integration and 10 ns steps the latch of the bit cell did not regenerate. The benches use trapezoidal integration.
- Runs of the fast corner still stopped at a clock edge, where the solution had turned to NaN. Adding 0.1 fF from every node to ground (`cshunt=1e-16`) let the same deck run through to 8.5 us in two trials, with and without source impedances, while the deck without it stopped at 7.25 us. The benches keep this option.

## 7 Trapezoidal steps of 10 to 20 ns shift the offset

With trapezoidal integration and a 10 or 20 ns maximum step the offsets of draws mc03 to mc08 at slow moved by up to 3 mV (mc06 read -26.6 mV against -23.65 mV from 0.5 ns Gear, 1 ns and 2 ns trapezoidal runs). Breakpoints every 4 ns for 150 ns after each rising clock edge restore the result to within 0.05 mV, and 20 ns steps serve the rest of the cycle. The offset search at slow then took 4.1 minutes of CPU instead of 5.8.

## 8 Slowed header gate left VDDA_SW off for 5.7 us

To soften the power-up of VDDA_SW, the pull-down of the header's PD shifter (M6) was made weak (0.15/8 um) in a trial copy. The shifter is cross-coupled, so M6 then fought its PMOS load and the header turned on 5.7 us after PD was released. The trial was dropped, and the power-up is handled by the bench's breakpoints (entry 6). A soft start of the header, if one is wanted, needs a separate weak driver after the shifter.

## 9 Stage-2 tail node driven to -2.6 V

With the stage-2 current limit in the tail switch itself (Mt, 0.15/4 um, gate on clkb), node tp fell to -2.6 V at every rising CLKC edge, in the single-cell bench and in the macro.

Cause: tp has almost no capacitance of its own, and the clock edge moved the large channel charge of the long switch into it.

Fix: the limiter (Ml, 0.15/4 um) now sits at the rail with its gate on VSS, always on, and a short switch (Mt, 0.3/0.13 um) on clkb connects it to tp. The lowest tp in a typical trial is now +0.17 V, and the decision time is unchanged (73 ns at +5 mV).

## 10 Macro transient stops at a clock edge (fixed, entry 11)

The first five attempts at the wake-up and 64 reads of the whole macro are recorded below. None reached the end; entry 11 gives the cause and the fix.

| Attempt | Setting | Result |
|---|---|---|
| 1 | Gear, 1 ns maximum step | stopped at the release of PD (1.0007 us, typ); with a slowed header gate (entry 8) it ran to 14.25 us, where an ADDR corner met a clock corner (entry 6) |
| 2 | trapezoidal, 20 ns maximum step, breakpoints after each rising edge, the PD release and each falling edge, ADDR 0.1 ns after the clock corner | ran to 4 us in a trial deck at typ; the first whole bench run at typ stopped at 13.25 us and at fast at 7.25 us, with breakpoints that a stale copy of the tick function had put at the clock corners |
| 3 | as 2 with the stale function removed and `cshunt=1e-16` | stopped at a clock fall, 1.75098 us at typ and 2.75098 us at slow (`signoff sim signoff/sanctum_key.toml macro`) |
| 4 | the deck of attempt 3 at typ without `cshunt`, with Gear, and with 0.25 ns breakpoints for the first 4 ns of each fall | the first two stopped at clock falls, 6.75088 us and 9.75088 us; the third was stopped after 11 minutes of CPU without a failure, its progress not recorded |
| 5 | attempt 3 with 0.25 ns breakpoints for the first 4.5 ns of each fall, in a scratch copy of the bench (not on main) | ran to 21.26 us at typ and stopped 9 ns after a rising edge, after 14.4 minutes of CPU (about 35 s for each us of transient) |

Attempt 5 shows that short steps right after each clock fall move the stop much later, at a cost the budget does not allow. Each stop is a Newton failure that no smaller step recovers, reported at a node of the bench's clock buffer. A run of the periphery without the column, and a run of the column without the gating, pass the same events. The cost is also over budget, about 17 ms for each Newton iteration of the 3,145 transistors, so a whole run at typ would take well over its 15 minutes (about 40 minutes at the rate of attempt 5).

## 11 Why the macro transient stopped, and the fix

The stop was reproduced in a cut-down deck of a few seconds: the clock path of the macro (bench buffer, level shifter, buffer, two sg13g2_lgcp_1 and an sg13g2_and2_1), one bit cell with its macro draw, the divider, and VDDA_SW fed through 100 ohm and 1 pF. Over six draws and 20 us each, all six runs stopped, at clock edges (0.6 ns into a ramp) and at decisions (30 to 65 ns after a rising edge). Without the cell all passed, and with a 1 ns or 2 ns maximum step two of six still stopped. Ideal capacitors in place of the cap_cmim integration capacitors, Gear integration, reltol 1e-4, trtol 1 and cshunt each changed only which runs stopped.

Cause: ngspice keeps the last Newton iterate of a failed time step and starts the retry with the shorter step from it. The built-in device models predict their terminal voltages from the accepted points at that retry, but the kit's PSP devices (OSDI) read them from that iterate, so after one diverging Newton solve every shorter step starts from the same wrong point and fails too (ngspice's dctran.c restores nothing on a failed step, and the OSDI load reads CKTrhsOld). The first divergence came where the step had grown to 13 to 20 ns while nodes 1 and 2 discharged almost linearly, so the regeneration of stage 2, with a time constant near 30 ps, fell inside one step. The missing wire loads of DR-13 made the level shifters and latches regenerate faster still.

Fix, in three parts:

- Estimated wire loads on every net of every leaf (DR-13).
- A step pacer in every cell trial and in the macro (benches/cellbench.py). It drives bench-only capacitors with windowed sine currents, so that the truncation test itself holds the step near 0.15 ns around each clock, address and power edge, near 3 ns while an addressed cell's clock is high (1.5 ns since entry 12), and near 1.2, 0.45 and 0.2 ns as the lower of its nodes 1 and 2 falls below 0.85 V and 0.7 V and the higher of nodes 3 and 4 swings from 0.3 V to the rail. It connects to nothing of the macro. Unlike a breakpoint, which cuts the next step to a tenth of the gap, it costs one time point per step.
- The macro transient runs in segments of eight clock cycles (benches/segments.py), each started from the node voltages at the end of the one before through .ic. A segment that stops keeps its points up to 5 ns before the stop and goes on from there with the paced steps halved for 200 ns. A restart at 2.2 us of the cut-down deck reproduced the unbroken run's decision times within 1e-15 s. A cell trial that stops is run again with the paced steps halved.

Three faults of the first pacer were found on the way and mended. Windows keyed only to nodes 1 and 2 opened at slow while the step had already grown to 13 ns, longer than half a sine period, so the pacer was not seen and the run stopped at a decision; the first window now opens with the cell's own clock, and each next window steps down by less than 2.5 times. Without a window on nodes 3 and 4, the SR latch and the bit path flipped within one 0.35 ns step and the run stopped. The restart first ran the rest of a whole segment with halved steps, which doubled its cost; it now runs 200 ns so.

Result: the wake-up and 64 reads ran to the end at typ, slow and fast, with no wrong bit among 56, 56 and 55 judged cells (standalone runs of benches/macro.py with a sign-off-style environment, schematic; doc/cpu_time.md). The typ and slow runs needed no restart, and the fast run restarted four pieces. The cost is about 30 minutes of CPU a corner, against a budget of 15 (doc/cpu_time.md).

The pacer's effect on the offset is checked by the offset bench at every corner, which searches two draws again with a fixed 0.1 ns step (row step_control, at most 0.1 mV).

## 12 Step control at fast

CI's run of the offset bench at fast printed step_error_mv = 0.15, over the 0.1 mV of row step_control, while typ and slow held. The first reference draw (mc01) read 14.050 mV with the pacer and 13.900 mV with a fixed 0.1 ns step (13.950 mV with 0.05 ns). Halving every paced step, or the integration window's step alone, or the edge step alone, brought it to 13.900 mV, while halving the decision or latch window's step left it at 14.050 mV.

Cause: the pacer held the step near 3 ns while the cell's clock was high. At fast, nodes 1 and 2 discharge within a few such steps, so the truncation error of the integration itself shifts the offset.

Fix: the integration window's step is 1.5 ns. Searched again outside sign-off (benches/offset.py searches with a crossing-style environment, schematic), both reference draws agree with the 0.1 ns reference within 0.05 mV at typ, slow and fast, the search's resolution. CI's offset bench gives the signed figure at each corner.

The drawn cell moved the same check again. Extracted, the two reference draws at typ read 14.163 and -3.788 mV with the pacer against 14.263 and -3.900 mV with the fixed 0.1 ns step, at a search resolution of 0.0125 mV (the search now bisects 14 times, so that the 0.1 mV row is not judged on a 0.05 mV grid). Halving each window's step in turn showed that only the edge step moved them, because the clock couples into nodes 1 and 2 of the drawn cell through its wiring and that charge is integrated over the edge. The edge step is now 0.075 ns. At slow the paced figures (14.475 and -4.112 mV) then no longer moved when every paced step was halved, while the 0.1 ns reference moved toward them when its own step was halved (14.388 to 14.437 mV and -4.037 to -4.062 mV), so the remaining difference at slow is mostly the reference's own step error. These searches were run outside sign-off with the extracted cell of signoff/sanctum_key.toml at typ, slow and fast; CI's offset bench gives the figures of record.

The extracted cell also decides later at slow than the schematic, up to about 185 ns after the clock edge at 1 mV, which left stage 2 short of its swing at the old sample time of 200 ns. The offset searches now sample 400 ns after the edge, within the 500 ns high phase. A trial that stopped was once reported by its failed measures rather than by the stop, because ngspice prints the stop on stderr after them, so it was not run again with finer steps. The stop is now reported first.

## 13 Column layout

The first column failed DRC with 31 spacing errors on each of Metal2, Metal3 and Metal4. The upright via islands of the bit cell's CLK stack reached y = 0.02 um, so two cells that meet at a VSS rail brought them 0.04 um apart. The stack is now laid flat, and it exists on the left side only, so the cell's mirror symmetry is unchanged. On that same layout Magic's ext2spice did not fail but ran without end, writing an infinite coupling capacitance between neighbouring CLKC nets, so a layout with near-touching shapes can hang extraction instead of failing it. The run was ended by its process id.

The first column bench wrote its trial netlist to cells.spice in the run folder, which replaced sign-off's own netlist file with an include of itself and failed with "no .subckt sk_bitcell". The trial netlist is now trial.spice.

## 14 Late cell at slow, extracted

On the extracted cell the late-cell trial (+3 mV, both input devices 4 sigma slow) did not decide within the 500 ns high phase at slow, and the offset bench stopped there. With the clock held high for 1 us the decision comes 505.9 ns after the edge, against 224.4 ns on the schematic and the 450 ns of row late_cell. The drawn wiring about doubles the capacitance of nodes 1 and 2 (3.8 fF of wiring each beside the 1.2 x 1.2 um cap_cmim, where the schematic estimated 0.5 fF) and puts 8 fF on each of nodes 3 and 4 (the schematic estimated 0.3 fF), 2.6 fF of it between them along the parallel cross-coupling risers and Metal5 crossovers.

The late trial now holds the clock high for 1 us, so that a late decision is measured and judged instead of stopping the bench. The macro's classification trials at slow (64 cells at -100, -3, +3 and +100 mV) failed the same way, with 16 cells undecided at the 420 ns sample. The attempts below are late trials at slow outside sign-off on the extracted cell of signoff/sanctum_key.toml:

| Attempt | Change | Decision (ns) |
|---|---|---|
| 1 | the cell as drawn | 505.9 |
| 2 | stage-2 limiter Ml at 0.15/2 um, edited into the extracted netlist | 471.9 |
| 3 | Ml at 0.15/1 um, edited into the extracted netlist | 436.4 |
| 4 | divider replica of 20 fingers in place of 40 | 262.0 |

The limiter costs charge from VDDA (attempt 3 took 1.84 against 1.63 pC in a single-cell read at typ) and acts only on stage 2, while most of the delay is the integration of nodes 1 and 2. Fix: the divider's replica has 20 fingers of the input device's 0.3/0.45 um, so each input device carries twice the current at the same rhigh current, and nodes 1 and 2 integrate twice as fast. The charge per read is set by the node capacitance and swing, so the active current hardly moves, and in weak inversion gm/Id falls only a little (27.3 against 29.0 at typ). With the new divider the classification at slow decides every trial within 133 ns, and the fast corner's two reference draws agree with the 0.1 ns step within 0.04 mV. The schematic noise estimate at typ is 0.411 mV (`signoff sim signoff/sanctum_key.toml noise --corner typ`). The fix leaves the drawn wiring of nodes 1 to 4 as it is, which remains the first thing to reduce in a later revision of the layout.

## 15 Two-read trial at slow, extracted

CI's offset bench at slow stopped in the search after a stored 0: at the high end of the range (+102.4 mV) the first read, forced by -100 mV on INP alone, saw +2.4 mV with its common mode 50 mV below VCM, so at slow it did not decide within the high phase and the second read had no decision to measure. The force is now 0.25 V, split as +-125 mV on the two inputs, so the first read sees at least 148 mV with its common mode at VCM. Searched again at slow outside sign-off on the extracted cell, both second reads gave 0.1625 mV and decided within 100 ns.

## 16 Macro operating point at slow, extracted

In CI's run with the drawn cell and the 20-finger divider, the macro bench at slow stopped before its first time point: the transient's initial operating point did not converge ("Transient op failed", gmin and source stepping both failed, reported at a node of the bench's clock buffer). At t = 0 PD is high, so VDDA_SW, VCM and the 64 cells hang on leakage alone. The same deck without the mismatch alter lines found its operating point by source stepping, and with the 40-finger divider or with the schematic cell it converged directly (short transients of that deck, outside sign-off). Three attempts on the whole deck of segment 0, each run for its first 60 ns, all failed at the operating point:

| Attempt | Option | Result |
|---|---|---|
| 1 | itl1=500, and itl1=500 gminsteps=50 srcsteps=50 | gmin and source stepping failed |
| 2 | .nodeset of VDDA_SW and VCM at 0 V, and at 50 and 20 mV | gmin and source stepping failed |
| 3 | itl1=2000 gminsteps=200 srcsteps=200, and gmin=1e-15 | gmin and source stepping failed |

A shunt conductance would change the power-down currents, so none is added.

Fix (fourth attempt, commit 09ea56a): ngspice's own last resort, a transient that finds the operating point (optran), had stopped on too small a step at its default of 100 ns steps over 10 us. The macro bench now sets it for the first segment to a power-on with 1 ns steps over 2 us, the supplies ramped over the first 1 us, while the time-varying sources (PD high, the clock low) keep their t = 0 values; a short deck showed that PWL sources stay at their t = 0 value during it. It only runs where Newton, gmin and source stepping have failed, so typ and fast start from the same operating point as before, and the bench prints a note when it was used. On the first 60 ns of the failing deck it found the point both with and without the ramp. `signoff sim signoff/sanctum_key.toml macro --corner slow` on commit 09ea56a then ran to its end: 0 wrong bits of 56 judged, wake-up 1.345 us, no stray clock pulse, transient 2800.6 s CPU, 124,720 Newton iterations, 29,188 time points (extracted cells). The macro rows at slow left signoff/pending.

The state it starts from is the macro 2 us after a power-on with PD held, not the leakage-settled state, which nodes that hang on leakage alone reach over far longer; at slow the wake-up is measured from that state. The start state's voltages were not printed.

## 17 Offset drift over its budget at fast, low supply and hot

The model bench at fast in CI's run on commit 5dc24ae (parameters searched on the extracted cell) gives an rms drift of each cell's offset against enrollment of 1.04 mV at 1.08 V and 85 C, against the plan's budget of 1 mV rms. At typ and slow the worst point gives 0.77 mV. The intra-Hamming distance at that point is 0.70 %, within the specification's 1 %.

Cause: the drift is almost all the change of S of the stage-2 PMOS pair (Mg, Mh) and of the stage-2 input devices (Mc, Md) between the points. At fast S of Mg moves from -0.119 at enrollment to -0.171 at 1.08 V and 85 C, and S of Mc from 0.074 to 0.096, while the input pair stays at -1.00. The stage-1 gain that divides the latch's offset falls at low supply, where the swing to the regeneration point (VDD less an NMOS threshold) is smallest, and at high temperature, where the pair's gm/Id in weak inversion falls with kT/q. Mg and Mh are 0.3/0.13 um with a threshold sigma of 11.1 mV.

Fix: none in this revision of the drawn cell. Four times the gate area of Mg and Mh would halve their sigma and bring the figure to about 0.75 mV. The budget miss stands in signoff/pending.

## 18 CI over its 30-minute aim

CI's run of `.ci/run` on a clean clone of commit 5dc24ae took 89 minutes against the specification's aim of 30 (doc/cpu_time.md, section 2).

Cause: the benches add to about 6 hours of one thread, so the 8 cores of this machine need at least 45 minutes even with perfect sharing. The macro bench at slow, whose 9 segments follow one another, took 75 minutes of wall time by itself (3990.4 s transient CPU, 124,716 Newton iterations), and the model bench and the planted faults run after it or beside it.

Attempts: the macro's edge step of 0.15 ns in place of 0.1 ns (kept, 11,426 to 10,421 Newton iterations on one segment of eight cycles at typ) and a decision window keyed to nodes 3 and 4 (dropped, 12,358); the model bench cut by the cell's symmetry and narrow search windows; the three configurations run side by side. Fix: none within the present benches. The aim stands in signoff/pending as ci_time.

CI's run pinned to two cores on commit ca356db, after the work of entries 19 to 23, took 128.6 minutes against the two-core issue's 100 and CI's limit of 120, and ended in SIGNOFF PASS on every configuration; the run on commit c6c4f4d took 113.3 minutes with less load beside it (doc/cpu_time.md). The benches of the ca356db run added to about 4.0 hours of one thread, 2.7 hours of it the macro (2908.1 / 3791.4 / 2970.9 s at typ / slow / fast). Three other simulation jobs ran on the machine's other six cores, and the macro at slow took the same 91,019 Newton iterations as in entry 23's run but 37 % more CPU. Entries 19, 21 and 22 cut the offset, column_offset, model, pd and flow benches from about 7,600 s (CI on 73ca8df, pd in wall time) to about 3,700 s of one thread in this run, and the macro stays three times over its budget after entry 23's attempts. On c6c4f4d the column_offset bench left the column's idle devices out, as the macro already did, and came within its budget at every corner (26,271 in place of 27,394 Newton iterations at slow, 289.8 s). On a quiet machine the two-core run on commit 7744cf1, with the benches of c6c4f4d, took 75.9 minutes, with the offset bench and the planted faults within their budgets (doc/cpu_time.md). Its benches still add to 2.3 hours of one thread against 2, 1.6 hours of it the macro, so ci_time and macro_cpu stay in signoff/pending.

## 19 Offset searches over their budget

The offset bench at slow took 951 s of CPU on commit 73ca8df against its budget of 300 s (`signoff sim signoff/sanctum_key.toml offset --corner slow`, extracted). Its 45 searches each bisected the whole +-102.4 mV range in 16 trials, every trial ran to 425 ns although the cell decides within 60 to 260 ns, and each of the two searches with a fixed 0.1 ns step cost about 99 s (142,372 Newton iterations, 68,224 time points), the cost of nine paced searches. The column's two searches on the 64-cell column took 16 trials of about 20 s each, and the model bench at typ 769 s.

Fix: each search starts with one trial at a first estimate, and that trial is one end of a window of 2^n grid steps toward the threshold, doubled from its far end where that end reads the same. The windows lie on the old grid, so the final cell is the one that the full bisection gives, and the end trials must still read 0 and 1. The window's length comes from n3 - n4 read when n3 + n4 first reaches 0.2 V, whose slope against vd the bench learns from its own finished trials. The 40 draws start from a fit that learns as draws finish (input pair, stage-2 pairs, and stage-2 pairs times the pair's common shift), the references from the paced result of the same draw, and the column's cells from the isolated cell. A trial ends once n3 or n4 passes 0.85 VDD, and the operating point goes straight to gmin stepping (`noopiter`), which gives the same point in 109 iterations instead of 210. The attempts that were dropped are listed in the table below (outside sign-off unless named).

| Attempt | Counts | Result |
|---|---|---|
| Cosine pacer beside each sine | one trial 1,496 to 1,478 iterations | no gain, dropped |
| .nodeset of every node | operating point 210 to 11 iterations | the point moved by up to 0.13 mV on the clock-gate nodes, dropped |
| Two short estimate trials, then a centred window | mc01 10,013 against 10,076 iterations | a short trial costs 0.8 of a full one, dropped |
| Centred windows of 3 sigma from the draw fit alone | slow 282 trials, 434,305 iterations | first-trial windows took 230 trials, 339,653 iterations |
| Window margin of 1.25 times the read's zero distance | offset typ 285 trials, model typ 374 s | the read's zero sits up to 0.3 mV off the threshold at fast and inflated every window, dropped |
| Second read at n3 + n4 = 0.4 V | fast 330 to 364 trials | reverted |
| Model searches on a fixed 0.05 mV grid | model typ 302 s | offset_drift 0.7692 to 0.8326 mV and intra_hd 0.397 to 0.518 %, because S was quantised differently; the grid now holds each search's start, and every model figure is unchanged |

Result: offset 255 / 156 to 196 / 180 to 237 s of CPU at slow / typ / fast, column_offset 217 to 227 / 183 / 176 s, model 169 / 302 to 374 / 134 s, layout_offset under 9 s a corner (`signoff sim` on each bench and corner, extracted, on a shared machine). Every row figure is unchanged, except offset_nominal and the layout offset at fast, 0.2125 to 0.1875 mV: in the run of 73ca8df those searches had stopped at about 46.7 ns in the latch after the decision and were run again with halved steps, and the trials now end before that point.

## 20 Step control on its bound at slow

The offset bench at slow printed step_error_mv = 0.1000 against the 0.1 mV of row step_control on commits 5dc24ae and 73ca8df (mc01 and mc02 read 14.4749 and -4.2500 mV paced, 14.3750 and -4.1625 mV with the fixed 0.1 ns step). The attempts on mc01 and mc02 at slow are given in the table below.

| Attempt | mc01 / mc02 (mV) | Newton iterations | Result |
|---|---|---|---|
| integration 0.75 ns and approach 0.6 ns | 14.4749 / -4.2500 | 10,948 / 13,900 | unchanged, dropped |
| every paced step halved | 14.4375 / -4.2000 | 16,911 / 22,065 | dropped for its cost |
| the edge step halved | 14.4375 / -4.1875 | 11,584 / 13,957 | dropped for its cost |
| 0.0375 ns from 21.8 to 23.5 ns, the cell's own clock edge | 14.4249 / -4.1875 | 10,976 / 13,394 | kept |
| 0.0375 ns from 22.0 to 23.0 ns | 14.4124 / -4.1750 | 10,867 / 13,637 | dropped, mc01 two grid steps off the converged value |

Cause: at slow the clock edge's coupling into nodes 1 and 2 of the drawn cell is integrated over the edge, so the edge step, not the integration or approach step, sets the error (entry 12). A 0.05 ns reference reads 14.4375 / -4.2000 mV, as the search with every step halved does, so the remaining difference is mostly the 0.1 ns reference's own step error. Fix: the offset bench's own searches at slow take 0.0375 ns while the cell's clock rises. step_error_mv at slow is now 0.0499 mV; the macro's pacing and the classification trials are not changed by it.

## 21 Power-down deck over its budget

The pd deck took 817 s in CI on 73ca8df against 1 minute. A copy with `rusage all` at fast (12,727 equations, the macro with PD asserted) took 742 time points, 3,211 Newton iterations and 459.7 s of transient analysis, of which 331.0 s was the Sparse solver's factoring and 100.6 s device loading. Each of the 14 clock edges cost 31 to 44 points.

| Attempt | Points | Iterations | CPU | vdda_na / vdd_na |
|---|---|---|---|---|
| as on 73ca8df (8 us) | 742 | 3,211 | 503.9 s | 4.96741 / 12.7411 |
| KLU | 742 | 3,211 | 87.4 s | unchanged |
| KLU, steps up to 1 us | 643 | 2,978 | 99.8 s | 4.96741 / 12.7413 |
| KLU, reltol 1e-3 | 428 | 1,327 | | 4.96741 / 18.27, dropped |
| KLU, 1 us steps, two periods averaged | 284 | 1,292 | 50.5 s | 4.96741 / 12.7414 |
| as above with itl4=40 | 284 | 1,292 | 48.8 s | unchanged, dropped |
| KLU, 1 us steps, one settling and one averaged period | 194 | 870 | 35.5 s | 4.96741 / 12.7414, kept |

In the 8 us runs every period from 1 to 8 us gave the same means to five digits, so one averaged period judges the same current. reltol stays at 1e-4 because it sets the steps through each clock edge and so the charge that VDD delivers there (1e-3 raised vdd_na by 43 %, 1e-5 moved it by 0.8 %). `signoff sim signoff/sanctum_key.toml pd --corner fast` now takes 33 s, and the planted fault divider_on_vdda still reads 2430.6 nA.

## 22 Averager flow over its budget

The flow of sk_averager took 911.6 s of CPU on two threads against 10 minutes, 689 s of it in detailed routing, whose first pass left 1,327 violations, most of them on Metal2 at pin access. One thread gave the same violations in 702.7 s of routing. The attempts, each a whole flow on one thread, are given in the table below. Every run ended with no violation and with non-negative slack at slow and fast.

| Run | Setting | CPU | First-pass violations |
|---|---|---|---|
| f1 | cell padding 2 / 1 sites | 520 s | 954 |
| f2 | utilization 30 %, density 0.45 | 635 s | 1,234 |
| f3 | padding 4 / 2 | 493 s | 978 |
| f4 | padding 2 / 1, Metal2 adjustment 0.5 | 381 s | 885 |
| f5 | padding 2 / 1, utilization 50 % | 665 s | 1,415 |
| f6 | padding 2 / 1, Metal2 0.7, Metal3 0.5 | 363 s | 641 |
| f7 | padding 2 / 1, Metal2 0.6 | 388 s | 678 |
| f8 | padding 2 / 1, Metal2 0.8, Metal3 0.6 (kept) | 329 s | 590 |
| f9 | no padding, Metal2 0.7, Metal3 0.5 | 520 s | 726 |

Fix: run f8's settings. `signoff sim signoff/sanctum_key.toml flow` then took 5.2 minutes of CPU and 3.3 minutes of wall time on two threads. Setup slack fell from 247.26 to 44.32 ns because bit_in is now timed against the falling edge that captures it (design review R3-3), not because of these settings (f1 with the old constraints gave 246.81 ns).

## 23 Macro bench over its budget

The macro bench took 3990.4 / 3005.9 / 2611.3 s of transient CPU at slow / typ / fast on commit 73ca8df (124,716 / 101,442 / 87,125 Newton iterations, 29,188 / 22,268 / 20,494 time points, CI's run of 5dc24ae, whose decks are the same) and 905 s for the three classifications, against a budget of 15 minutes a corner for both. Each 1 us cycle took about 280 time points and 1,300 Newton iterations at 26 to 32 ms each: about 3,400 PSP instances are evaluated at every iteration, although only one cell evaluates in a cycle, and 24 to 31 % of the time points were rejected.

The attempts, each measured by its counts on one segment or piece at one corner before it was kept, are given in the table below.

| Attempt | Where measured | Counts | Result |
|---|---|---|---|
| edge step 0.15 ns in place of 0.1 ns | segment of 8 cycles, typ | 11,426 to 10,421 Newton iterations | kept |
| decision window keyed to nodes 3 and 4 | segment of 8 cycles, typ | 11,426 to 12,358 | dropped |
| macro's own pacer: cell windows closed at 75 % swing of stage 2, latch window 0.3 V below the rail, 100 ns quiet step | whole bench, three corners | slow 124,716 to 91,019 iterations, 29,188 to 20,260 points | kept; four cells searched with it moved by at most 0.075 mV |
| 0.2 ns steps on rising edges | whole bench, typ | the transient stopped on the first rising edge of a segment | dropped |
| 0.3 ns steps on falling edges | whole bench, typ | the transient stopped on a falling edge | dropped |
| classification at three times the search steps, 16 cells a session | three corners | 905 s for the three corners to 130.2 s at typ and 150.4 s at slow | kept; cell 55 at fast moved from 3.050 to 2.900 mV, so fast judges 56 cells in place of 57 |
| first operating point at slow from a power-on transient at 5 ns steps | segment 0, slow | about 165 to 70 s of CPU, wake-up 1.345 us as with 1 ns steps | kept |
| abstol 1e-10 | 600 ns piece, typ | 903 to 899 iterations, 208 points | no gain, dropped |
| vntol 1e-5 | 600 ns piece, typ | 879 iterations, 208 points, more CPU | dropped |
| chgtol 1e-15 | 600 ns piece, typ | 996 iterations, 230 points | dropped |
| Gear integration | 600 ns piece, typ | 1,238 iterations, 291 points | dropped |
| itl4 = 30, and bypass = 1 | 600 ns piece, typ | 903 iterations, 208 points, unchanged | dropped |
| reltol 2e-3 | 600 ns piece, typ | 632 iterations, 143 points | not taken: reltol sets the steps through every clock edge and so the charge that the supplies deliver there (entry 21: 1e-3 in place of 1e-4 raised the pd deck's VDD current by 43 %), and the active-current and BIT-delay rows are read from those edges; the whole bench was not run with it |
| the 256 dummies with all four terminals on VSS left out of the simulated netlist | 600 ns piece, typ | the same 903 iterations and 208 points, 22.8 to 20.9 s (means of four runs each) | kept, exact |

The 600 ns piece is the first 600 ns of segment 1 at typ (8.15 to 8.75 us); the option attempts ran on it without the idle devices, and its decks stay outside the project. The first round of the macro's own pacer also tried every paced step doubled, integration windows of 3 and 4 ns and a pacer in three phases; none was kept, and their counts are not in the project's records.

Result: with the kept changes the bench at slow takes 2,726.6 s of CPU (154.7 s classification, 2,572 s transient, 91,019 Newton iterations, 20,260 time points; `signoff sim signoff/sanctum_key.toml macro --corner slow` on commit 4aa2aed, extracted, with CI's two-core run beside it), with every figure unchanged. That is three times its budget. What is left is the cost of an iteration on the whole macro, which no solver option moved, and the step that the edges and the deciding cell need. The budget stands in signoff/pending as macro_cpu.
