======================================
sanctum-key design review findings
======================================

1 Findings
==========

The plan was reviewed before any circuit was designed, and again by a second
review of the plan and the specification, and the finished design was
reviewed once more against CI's run on commit 73ca8df. The table below gives
each failing case, its severity, the fix taken, and the test or run that
covers it. Cases R2-1 to R2-4 come from the second review, and cases R3-3,
R3-4 and R3-6 to R3-8 from the review of the finished design.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ngspice ``reset`` drops every ``alter``, so a search that resets
       between trials runs them without mismatch and every offset
       converges to the undrawn one.
     - blocks offset_sigma, macro_signs
     - Searches step vd with ``alter`` on the input sources and never
       reset. Each search reads back the largest applied delvto after its
       last trial and fails when it differs.
     - offset bench (readback in every drawn search, known-answer search
       of a 10 mV shift, row known_offset); tests/test_draw.py (ngspice
       known answer)
   * - DR-2
     - Keys on (drain, gate, source) miss mirrored and split pieces of an
       extracted device, halving the extracted sigma.
     - blocks offset_sigma on the layout
     - Key on model, gate and the unordered drain and source pair, with
       ``__k`` suffixes stripped. Fail on an unmatched transistor, a key
       with no piece, or pieces whose W sum is off by 1 %. A dummy with
       drain, gate and source on one net is dropped, as LVS drops it.
     - tests/test_draw.py (mirrored, split, renamed and suffixed pieces,
       shorted dummies, and each failure); every drawn search of the
       offset and macro benches on the extracted cell, which matches its
       27 keys to 29 pieces and skips its four dummies
   * - DR-3
     - A plain resistive VCM does not track the threshold, so the pair
       current spreads about 130 times over corners.
     - blocks macro_signs at slow, wake
     - The divider's lower leg is a diode replica of the input device
       (20 fingers of its own W and L, 40 before the cell was drawn).
     - noise bench (gm_id, window_ns at every corner), offset bench
       (t_eval_ns); the macro bench at slow (wake, macro_signs)
   * - DR-4
     - Stage-1 gain collapses at hot and high supply if stage 2 fires a
       PMOS threshold down, raising the latch's share of the offset and
       the noise.
     - likely miss of intra_hd and noise
     - Stage 2 has NMOS inputs gated by nodes 1 and 2, so the swing is
       VDD minus Vtn. Nodes 1 and 2 carry 1.2 x 1.2 um cap_cmim
       integration capacitors (about 2.3 fF) sized for noise at fast.
     - noise bench at every corner; model bench (drift_mv at every
       corner, row offset_drift at typ within the 1 mV rms budget)
   * - DR-5
     - CPU time of the plan's searches and macro transient far exceeds
       the CI aim.
     - likely miss of the 30-minute aim
     - Two classification trials a macro cell (plus the two range ends of
       R2-2), one ngspice session a search, the single-cell
       classification in one session, faults aimed at the noise bench.
     - CPU times in doc/cpu_time.md. The macro bench runs to its end at
       every corner but is over its 15-minute budget.
   * - DR-6
     - Forty draws leave the sigma rows to chance.
     - risk for offset_sigma, model_sigma
     - Design sigma 15 mV from the pair alone. The model is compared with
       transistor searches of the same 40 named draws on the same
       extracted netlist, and the population sigma is printed apart.
     - offset bench; model bench at typ (sigma_error_pct, row
       model_sigma; population_sigma_mv)
   * - DR-7
     - Signals cross VDD and VDDA unshifted, and the PD shifter can power
       up either way with VDD absent.
     - likely miss at crossings, risk at power-up
     - Gating and mux on VDDA_SW, CLK and ADDR shifted in, BIT shifted
       out and gated by PD. The header's PD shifter has a PMOS pull-up
       gated by VDD, so it settles to header off with VDD absent.
     - pd deck at fast; the crossing runs of doc/crossings.md
   * - DR-8
     - The wake figure may find no edge when the first decision equals
       the SR latch's power-up state.
     - likely miss of wake
     - The wake figure is timed on the addressed cell's stage-2 output,
       and the reads start at a judged cell.
     - macro bench (wake_us, row wake at every corner that it names)
   * - DR-9
     - 64 clock gates cost 1.2 uA, and a plain AND of CLK with a decoded
       ADDR can glitch.
     - risk for active_current, macro_signs
     - 16 sg13g2_lgcp_1 and 64 sg13g2_and2_1 of a row and a column clock.
     - macro bench (stray_clock_pulses, row stray_clocks; active_ua, row
       active_current)
   * - DR-10
     - A noise deck run on the extracted cell reads 10 to 20 % low.
     - risk of a false pass
     - Noise is a command bench on the xschem netlist and is labelled as
       a schematic estimate. The extracted cell's estimate is printed
       beside it (vn_in_extracted_mv) and judges nothing.
     - noise bench
   * - DR-11
     - A search that never decides ends at the range limit and inflates
       the sigma.
     - false pass of offset_sigma
     - Every search must read 0 at its low end and 1 at its high end, and
       every trial must have resolved stage 2 before it is sampled.
     - offset bench; tests/test_benches.py
   * - R2-1
     - At enrollment the key holds the weak bits, so the processor's
       secret differs from the key in use even without noise.
     - blocks the key function
     - The averager must AND the key with the new mask before ``done``
       at enrollment, and its bench must compare the raw key port after
       enrollment with the one in use.
     - logic bench (every key compared with the reference, and the key
       after enrollment with the key in use at each point; row
       logic_bench); fault vote_at_seven
   * - R2-2
     - A cell too slow to decide reads its latch state at both
       classification trials and is judged, and its macro read is
       counted right.
     - false pass of macro_signs
     - Each classified cell must read 0 at -100 mV and 1 at +100 mV, every
       trial and every macro read must have resolved stage 2 before CLK
       falls, and BIT must agree with the stage-2 decision.
     - macro bench classification at every corner (range ends); the
       read checks of every macro read at every corner, which the macro
       transient now runs to its end; tests/test_benches.py
   * - R2-3
     - The evaluation has no margin for a common threshold rise of the
       pair, which slows the discharge exponentially in weak inversion.
     - risk of late reads at slow
     - The decision time of every search is recorded (t_eval_ns), and a
       late-cell trial shifts both input devices up by 4 sigma of their
       mean threshold against the replica.
     - offset bench, row late_cell (at most 450 ns at every corner)
   * - R2-4
     - The drawn column gets no DRC, LVS or extracted simulation.
     - risk of a position-dependent offset or a short
     - sk_column has its own configuration of kind analog, with DRC, LVS,
       extraction and a row comparing an edge and a middle cell with the
       isolated cell.
     - signoff/sk_column.toml, row column_offset (cells 0 and 31 of the
       extracted column minus the isolated extracted cell, without
       mismatch, within 1 mV at every corner)
   * - DR-12
     - ngspice names are case-blind, so the buffered nets addr0 to addr5
       inside sk_gating were its ports ADDR0 to ADDR5, and each VDDA_SW
       buffer drove the controller's input in a loop through its shifter.
     - blocks macro_signs, stray_clocks, pd_logic
     - The buffered nets are addr_sw0 to addr_sw5 and addr_swb0 to
       addr_swb5.
     - tests/test_netlists.py on every spice/ file and netlisted leaf,
       with tests/cases/netlists/address_collision.spice, which must be
       found
   * - DR-13
     - Most inner nets of the leaves carried no wire load, so the
       cross-coupled shifters and latches regenerated faster than any
       time step.
     - blocks the macro transient, falsifies timing
     - An estimated wire load on every inner net of sk_bitcell,
       sk_levelshift, sk_header and sk_divider, with its route beside it,
       marked lvs_ignore so that the LVS netlist drops it (DR-21), and
       60 fF on VCM along the column.
     - the netlists; the macro bench at every corner
   * - DR-14
     - The macro bench's breakpoints cost most of its time, and the
       transient still stopped at clock edges and decisions.
     - blocks the macro rows within CI's time
     - The cause and fix are in doc/failures.md, entry 11: a step pacer
       in place of the breakpoints, and segments restarted from .ic, a
       stopped one run again with shorter steps. KLU for the transient,
       no shunt element.
     - offset bench row step_control (two draws against a fixed 0.1 ns
       step, at most 0.1 mV, every corner); the macro bench at every
       corner, which prints its Newton iterations, time points and
       reruns (with the drawn cell it runs to its end at every corner;
       at slow its first operating point comes from ngspice's power-on
       transient, doc/failures.md entry 16); CPU time in doc/cpu_time.md
   * - DR-15
     - No cell bench simulated a reset or a second read, so an
       incomplete reset or a latch that loads nodes 3 and 4 unequally in
       its two states went unseen.
     - risk for macro_signs and intra_hd
     - The offset bench searches the second read of the undrawn cell
       after a first read forced to 1 and after one forced to 0.
     - offset bench, figure history_mv, row read_history (within 0.5 mV,
       every corner)
   * - DR-16
     - The known-answer error sat at its 0.5 mV bound at fast, with the
       step control checked at slow only.
     - risk of a flaky known_offset
     - The paced step is checked at every corner against a fixed 0.1 ns
       step, and the known-answer row is tightened to 0.25 mV.
     - offset bench, rows step_control and known_offset
   * - DR-17
     - A layout asymmetry shifts every draw alike, so no binding row
       sees a layout fault.
     - high
     - The drawn cell's own configuration holds a binding project row on
       the offset that the layout adds, and the layout fault aims there.
     - signoff/sk_bitcell.toml, row layout_offset (extracted minus
       schematic, both searched without mismatch, within 1 mV at every
       corner); fault unmirrored_feed_plate, a TopMetal1 plate drawn by
       hand on one side, which passes DRC and LVS and must fail that row
   * - DR-18
     - A circuit slip moves the model and its searches alike, so
       model_sigma cannot catch it, and intra_hd reruns the model bench
       at every corner.
     - high
     - A binding project row at typ alone on the model's offset drift of
       each cell against enrollment (at most 1 mV rms at the worst
       point), and the model fault aims there.
     - model bench, row offset_drift; fault short_replica, the divider's
       diode replica drawn at 0.13 um instead of 0.45 um
   * - DR-19
     - The model bench and CI overrun their budgets when every device is
       searched at every point.
     - high
     - A device's S is minus its mirror's and the clock and tail devices
       have S near zero, both searched once at typ (mirror_asymmetry,
       self_sensitivity). Every other device is searched at the
       enrollment point and only those with abs(S) above 0.05 at the
       other four. Windows about a predicted offset shorten each search,
       with the full range where the window's ends fail. The
       configurations run side by side.
     - doc/cpu_time.md (model bench CPU at every corner, CI's phases)
   * - DR-20
     - The logic bench has no model parameters of its own, since benches
       share no results.
     - medium
     - It reads a fixed parameter set in tests/cases/logic, labelled as
       test input, with vote counts of 0, 7, 8 and 15 and a mask that
       clears voted ones. Enrollment on CI's parameters stays in the
       model bench.
     - logic bench (count_0, count_7, count_8, count_15, masked_votes,
       threshold_votes; each must be non-zero)
   * - DR-21
     - LVS refuses ideal capacitors, so drawing the cell would strip its
       estimated wire loads from the schematic figures.
     - medium
     - Every wire load carries lvs_ignore=open. The leaf is netlisted
       twice, with the loads for simulation and without them for LVS.
     - the Makefile's build/lvs netlisting, which the LVS of
       signoff/sk_bitcell.toml and signoff/sanctum_key.toml reads; the
       noise bench and the layout_offset bench include build/netlists
       for their schematic figures
   * - R3-3
     - The averager captures BIT on the falling edge at which ADDR
       moves, and ADDR to BIT takes as little as 0.60 ns at fast, while
       the constraints put BIT 250 ns after the rising edge and judged
       its hold against the previous edge (499.99 ns of slack). A BIT
       that changes too soon after the edge would be captured from the
       next cell.
     - high
     - The macro bench checks BIT 0.1 ns after each capturing fall as
       well as 5 ns before it, and times ADDR to BIT and CLK to BIT at
       the pins. bit_in is constrained against the falling edge: valid
       from the late_cell bound of 450 ns plus the path to the pin,
       changing no sooner than the tree's arrival plus 0.60 ns.
     - macro bench (addr_to_bit_min_ns, addr_to_bit_max_ns,
       clk_to_bit_min_ns, clk_to_bit_max_ns at every corner, and the
       check after the fall); flow bench, rows flow_setup and flow_hold;
       tests/test_flow.py (OpenSTA on a small netlist, both edges)
   * - R3-4
     - The column had no end dummies, so cells 0 and 63 saw other
       neighbours than the rest. The drawn cell is heavier and less
       symmetric than it must be: nodes 3 and 4 carry 8.2 and 8.0 fF of
       wiring with 2.6 fF between them, and the unmirrored n3 and n4
       crossovers give a layout offset of +0.18 to +0.21 mV, of one sign
       at every corner.
     - medium
     - One dummy bit cell at each end of the column, with its clock on
       VSS, its inputs on VCM and its outputs open. The macro and
       column_offset benches leave the dummies and every idle device out
       of their decks. The compact redraw of the cell is not on main yet
       and stands in signoff/pending as cell_redraw.
     - signoff/sk_column.toml (DRC, LVS and column_offset on the edge
       and middle cells); tests/test_column.py (the dummies' clocks tied
       low, the macro deck without them)
   * - R3-6
     - The benches added to about 6 hours of one thread, about 3 hours
       on a two-core machine against CI's limit of 2 hours.
     - high
     - Each bench within its CPU budget, counted from ngspice's rusage;
       searches in windows from a first trial and ended at the decision,
       the macro on its own coarser pacer, the pd deck on KLU with one
       averaged period, the flow with padded cells.
     - doc/cpu_time.md (each bench's cpu_s at every corner, and CI's run
       pinned to two cores); the macro bench, still over its budget,
       stands in signoff/pending
   * - R3-7
     - step_control read exactly 0.1 mV at slow against its bound of
       0.1 mV, one search step from failing.
     - medium
     - The offset bench's own searches take 0.0375 ns while the cell's
       clock rises at slow. The integration and approach steps named in
       the review moved nothing (doc/failures.md, entry 20); the clock
       edge sets the error.
     - offset bench, row step_control (0.0499 mV at slow)
   * - R3-8
     - The classification trials sampled 200 ns after the clock edge,
       while the late cell at slow decides at 262 ns, so a slow draw
       would stop the bench with stage 2 unresolved.
     - medium
     - The classification trials sample at 450 ns, the late_cell row's
       bound, and t_eval is quoted against that row.
     - macro bench classification at every corner; offset bench, row
       late_cell
