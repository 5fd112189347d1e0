Design review findings
======================

The plan was reviewed twice before and during the first circuit. The first review
found R1 to R10. The second review, done by reading the plan and the specification
with nothing simulated, found S1 to S5. A third review, of the first whole circuit
with every corner simulated on the schematic, found V1 to V8. Every case below held for the plan as it
stood. The table gives the failing case, its severity, the fix and the test or run
that covers it. Where nothing covers a case yet, the reason is given and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's fs corner has the slow nfet and the fast pfet. With sf cold and
       fs hot, the hardest write (fs cold) and the weakest hold (sf hot) were
       never simulated.
     - rows check the wrong thing
     - sf runs at 85 C and fs at 0 C.
     - function, half-select and write rows at fs and sf (corner table of the limits)
   * - R2
     - Back-to-back writes of 0000 to word (r,0) and 1111 to word (r,1). The input
       latches opened as wl_en fell, so din moved while WWL of column 0 was still
       high at the far end.
     - breaks function
     - The input latches open only when precharge starts, after both replica far
       ends are low. A data or column edge while any WWL is high counts as an error.
       The benches move every input with the falling clock edge, while the last
       word's WWL is still high, so each cycle tries the case.
     - ``pattern.order_data_ns`` in pattern and pattern_low, every corner
   * - R3
     - A chain started by wl_en shrinks at fs hot while the WL driver does not,
       which left 188 mV of split on 20 fF.
     - no margin
     - The chain starts at the far end of a replica wordline, so the window opens
       when the bitline moves.
     - ``pattern.split_mv`` at every read (S1), and the model's weakest-cell
       split at SAE in the model_split and model_split_low rows, every corner
       at 0 and 85 C, and in the split_fs_hot row at fs, 85 C, which the
       delay-chain fault
       (``tests/faults/delay_chain_loads_minimum_length.patch``) fails
   * - R4
     - The run count was understated, and a 256-cycle run with body resistors can
       take 20 to 50 minutes.
     - CI over time
     - Pattern benches set ``minutes``, the column-decoder fault aims at
       function_tt alone, and the wall time of each run is recorded. The benches'
       inputs share the clock's breakpoints and the step is capped at a quarter
       period, which cut the Newton iterations by 13%; a tt pattern run still takes
       29 to 36 minutes beside four or five others (design notes, whole macro).
     - wall time of ``.ci/run`` in every closing note
   * - R5
     - The model had no output-buffer term, took the clock path from nowhere and
       counted the split window from wl_en.
     - misses a limit
     - Every term is simulated at the corner, and the window runs from the far-end
       WL to SAE.
     - model_agreement and model_agreement_low, every corner at 0 and 85 C;
       the output term is simulated on the drawn core's SR latch and buffer into
       10 fF, and ``tests/test_model.py`` holds the window to far-end WL to SAE
   * - R6
     - The model was held to the transistors only at full speed and at each
       corner's own temperature.
     - row checks the wrong thing
     - model_agreement at 0 and 85 C, and model_agreement_low for the
       low-voltage mode.
     - model_agreement and model_agreement_low rows
   * - R7
     - One model bench served a row with samples and one without, so the sigmas
       were 0 and the failure term divided by zero.
     - false failure
     - Two benches, ``model`` without mismatch and ``model_fail`` under the
       sampled row, which fails on a zero sigma.
     - read_fail row (stretch) on ``model_fail``; ``tests/test_model.py``
       checks that a zero sigma fails
   * - R8
     - The orders "precharge only after WL and WWL are low" and "WL only after the
       bitlines are precharged" were measured but held by no row.
     - a margin lost unseen
     - The pattern benches count every negative order margin as an error.
     - ``pattern.order_precharge_ns`` and ``pattern.order_wordline_ns``; the
       logic_bench row, which the controller fault
       (``tests/faults/controller_precharge_before_wl_falls.patch``) fails
   * - R9
     - rsnm and wm decks that read {vlow} would run at 1.4 V at tt and 1.5 V at
       ff while their rows name 1.3 V.
     - limit judged at the wrong supply
     - rsnm, wm and access_low feed the circuit from {vdd}, which their rows set
       to 1.3 V. Only pattern_low reads {vlow}.
     - rsnm, write_margin and access_1v3 rows
   * - R10
     - Only column 4b+0 is the drawn core, and a read whose data equals the last
       one does not move dout.
     - access row measures the wrong column
     - The access benches read word 0 of the top row, at bit 3, with data
       alternating so that dout rises and then falls.
     - access and access_low benches
   * - S1
     - No binding row holds the split at SAE. A chain that fires 50 ps after the
       bitline moves gives 40 mV, still read correctly without mismatch, while the
       access rows reward the short chain.
     - misreads untrimmed
     - The pattern benches measure the sense-pair split at every SAE rise, scale it
       by one minus three sigma over mean of the cell read current, and count
       anything below 200 mV as an error. In the first whole run it found 158 mV
       at fs and 162 mV at sf; the delay chain's starved nodes now carry MOS loads
       (design notes, split at SAE too small at fs and sf).
     - ``pattern.split_mv`` and ``pattern.errors``, every corner, both modes
   * - S2
     - Checkerboard data depends only on the parity of row and column, so a mux
       that ignores addr[1], rows two apart or swapped data bits all pass.
     - half the memory unreadable, unseen
     - After the checkerboard, the pattern writes 1, 2, 4, 8, E, D and B to
       addresses 0, 1, 2, 4, 8, 16 and 32 and reads all seven back.
     - ``pattern.read_errors``, part of ``pattern.errors``
   * - S3
     - The write driver has only NMOS pull-downs, so the other bitline floats and
       is discharged by the side holding 0. A DC write-margin sweep that holds it
       at vdd credits help that the macro lacks.
     - margin overstated
     - The write margin is a transient with the real write driver, precharge off
       and the other bitline floating on its column capacitance.
     - write_margin row (wm bench)
   * - S4
     - After a write nothing tells the controller that WL and WWL are low, so the
       order rests on a gate delay that the routed controller can change.
     - write undone by precharge
     - Replica WL and WWL lines move in every access, and pre_n falls, and the
       latches open, only when both far ends are low.
     - ``pattern.order_precharge_ns`` and ``pattern.order_data_ns``
   * - S5
     - The replica wordline has no read signal, so SAE can fire in a write and
       dout take the written data.
     - dout corrupted
     - A latched read flag (rd), stable for the whole access, gates the chain.
       The pattern bench counts any SAE rise or dout edge in a write as an error.
     - ``pattern.sae_in_write`` and ``pattern.dout_moves_in_write``, part of
       ``pattern.errors``
   * - V1
     - CI reran the whole tt pattern for the column-decoder fault, 29 of its 86
       minutes, for a slip that a few cycles show.
     - CI over time
     - The fault is aimed at ``walk_tt``, a row on the seven-address walk at tt
       (seven writes and seven reads, one address bit set in each), which a
       write that reaches all four words of a row fails. function_tt keeps the
       whole pattern.
     - the fault's short row, ``walk_tt`` in the faults stage of ``signoff run``
   * - V2
     - The estimated wire capacitors sat inside bhars_column, so LVS of the drawn
       core would meet ideal elements, and extraction would count the wires twice.
     - layout unverifiable, wires counted twice
     - The capacitors moved to bhars_macro, which stays schematic, and were
       re-estimated from the drawn cell (5.24 by 3.87 um): 9.3 fF on each bitline
       of a stand-alone column, 9.4 fF on each WL, 12.6 fF on WWL0 and 50 fF on
       WWL1 to WWL3. The macro's benches simulate the extracted core in each bit
       group and the extracted cell in the other columns.
     - LVS of bhars_core in ``signoff/bhars_core.toml``; access_1v62 and
       access_1v3 on the extracted core: 3.17 ns and 7.37 ns at ss, 0 C (runs
       ``access --corner ss`` and ``access_low --corner ss``)
   * - V3
     - The row decoder wrote each of its sixteen WL drivers out one by one, and the
       column decoder its four WWL drivers likewise.
     - sizes kept in many places
     - One WL driver subcircuit instanced sixteen times and one WWL driver
       instanced four times, each with the reasons for its sizes once.
     - decoders bench before and after, at tt and ss: all 44 figures equal to
       the printed digits, 0 ps on every one of the 13 timing figures (t_wl_up
       2.494 ns at tt and 2.684 ns at ss both times; design notes, decoders)
   * - V4
     - The pattern post and the read bench judged the weakest split with a
       read-current spread of 0.16 typed in twice, from one cell_read run at ss
       and 1.3 V on the schematic.
     - margin judged on a guess
     - One file, ``benches/read_spread.inc``, which both read, written by
       ``make spread`` from 30 samples of cell_read on the extracted cell at every
       corner and both supplies. The widest is 0.187 at fs and 1.3 V, used as 0.19.
     - ``make spread``, runs in ``build/read_spread/CORNER_SUPPLY``; read and
       pattern benches
   * - V5
     - Neither the README nor the documents said which of the field's usual rows
       do not apply (loop stability, start-up, PSRR) and what stands in for
       power-up.
     - reviewer looks for missing rows
     - A section of the README, Rows that do not apply.
     - read, not a run
   * - V6
     - On a fresh clone, ``make test`` stopped with "No module named pytest",
       because only ``.ci/run`` installed NumPy and pytest.
     - set-up fails
     - ``make test`` first installs the pinned ``requirements.txt``.
     - ``make test`` in ``.ci/run``, on a clean clone with an empty HOME
   * - V7
     - ``.ci/run`` ran ``signoff run -j 6`` whatever the core count.
     - CI over time on a smaller machine
     - It takes the smaller of the core count and six, and prints the wall time
       and CPU-minutes of each ``signoff run`` and their sum.
     - ``.ci/run``'s own output
   * - V8
     - The noise-margin extractor refused every read butterfly whose low node
       an access transistor lifts off ground, as in every 6T-style cell. The
       kit's OpenRAM dual-port cell, through the rsnm bench at tt and 1.3 V,
       holds 0.11 V (8.6 % of the supply) and was stopped with "the curve does
       not span the supply".
     - the extractor serves only full-swing curves
     - The extractor requires the sweep to run from 0 to the supply, judged by
       the high node, and refuses a half whose output never falls below half
       the supply. It takes the largest square inside the lobes as they are,
       258 mV for the dual-port cell against 501 mV for the 12T cell.
     - ``tests/test_snm.py``: two lifted curves with a square worked out in
       closed form (13/55 V, 236.36 mV) in both orders, and the same curves stopping short of the
       supply, which must fail; the rsnm_openram_dp row runs the dual-port cell

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

A fourth review read the drawn core, the model and the datasheet and ran the
README's commands and nine whole-macro runs on a fresh clone. It found no
function fault, but found W1 to W9, figures that rested on less than they
claimed. W2 and W5 concern the routed controller and were taken up with the
whole macro's layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The access bench at ss, 0 C took 0.25 to 0.34 ns steps across the dout
       edge with the trapezoidal rule, and dout rang over and under the
       supply; the access was 49 ps (full speed) and 305 ps (1.3 V) over a
       reference with a 10 ps step.
     - a figure set by the time step
     - Gear, with a point on clk every 100 ps across each timed read, lands
       within 5.3 ps of the reference in both modes; tightening the reference
       to 5 ps moved it by 0.6 ps. The read waveform is redrawn from such a
       run.
     - access, access_low and model at every corner; the reference runs at
       ss, 0 C outside CI (Design notes, "Access set by the integration
       method")
   * - W2
     - The benches simulated the controller as yosys maps it, while the flow
       routes it with port buffers, hold buffers and a clock tree, and at ss
       1.28 V its pre_n and wl_en left in 2.00 and 1.56 ns against the SDC's
       1.5 ns; what LVS of the macro matches and what the benches simulate
       would differ.
     - the simulated netlist is not the one drawn
     - ``make ctrl`` runs the flow and writes the controller's SPICE from its
       routed netlist, which every bench simulates and the macro places; the
       flow swaps the pre_n and wl_en port buffers for ``buf_8`` after its
       placement repair, and the low-voltage timing has no transition over the
       limit.
     - LVS of the whole macro (``signoff/bhars_macro.toml``); the row
       flow_low_slew; every bench of ``signoff/bhars.toml``
   * - W3
     - read_fail was P = Q(S / sqrt(sigma_off^2 + (S sigma_I / mu_I)^2)),
       close to Q(mu_I / sigma_I), the Gaussian chance that a cell's read
       current reaches zero, from 64 cells of one sample (1.2e-18 to 5.6e-11
       over the samples).
     - optimistic figure (stretch)
     - Threshold shifts as DC sources in series with the gates of the eight
       devices that decide a read, in units of each device's sigma from the
       kit's formula, on the extracted core with the kit's mismatch off. The
       most probable failure point of a read of 0 and of 1 is searched (ray
       scans and HL-RF steps), P = Q(beta), checked by importance sampling
       with 16 draws, and the larger of Q(beta) and the sampling's 95 % bound
       is quoted per bit per read.
     - model_fail at ss, 0 and 85 C (read_fail) and at fs, 0 C (read_fail_fs);
       ``tests/test_failure.py``: a curved, saturating limit state with a
       known beta found from both sides, and a read that never fails, which
       must fail the search
   * - W4
     - The model's split was fitted between 0.1 and 0.6 V of drop while the
       sensed node falls 0.8 to 1.2 V through a mux leg that stops following
       the bitline; it was 16 to 18 % off the macro's at three corners, and no
       row compared the two.
     - a row checks the wrong thing
     - The read charge is measured through the mux leg at five drops up to
       85 % of the supply, with the sensed node's own capacitance, and the
       rows model_split_agreement and model_split_agreement_low hold the
       model's split to the macro's within 15 %.
     - model at every corner, 0 and 85 C, both modes;
       ``tests/test_model.py`` and ``tests/test_model_bench.py``
   * - W5
     - The datasheet's setup and hold came from bisections at ss, 0 C and ff,
       85 C only, with 1 ps of hold margin at ss, 1.3 V.
     - optimistic figure
     - ``make setup-hold`` bisects every input figure at every corner at 0 and
       85 C in both modes on the routed controller, and the datasheet quotes
       the worst of each input plus the bisection step plus a guard band, with
       the corners that were bisected.
     - ``make setup-hold``, outside CI, recorded in ``doc/setup_hold.csv``;
       the figures not yet bisected stand in ``signoff/pending``
   * - W6
     - The offset came from the schematic amplifier, while the drawn one
       coupled sae into sbl with 0.468 fF and into sblb with 0.230 fF, about
       8 mV of systematic offset toward reading 1, which read_failure() never
       used.
     - a row checks the wrong thing
     - The sae route is even over the sense pair: sae climbs on two met3
       risers either side of the axis and sbl and sblb share one routing
       level, giving 0.316 and 0.312 fF. The failure estimate runs on the
       extracted core for both data values, so the drawn amplifier's
       systematic offset is part of its limit state.
     - the extraction of ``signoff run signoff/bhars_core.toml``; model_fail
       (beta of a read of 0 and of 1)
   * - W7
     - The macro schematic had no wire load on sae or col_n0 to col_n3, and
       the precharge was sized for a 20 fF sensed node that measures 36 to
       44 fF.
     - optimistic by tens of ps
     - 12.6 fF on sae and on each col_n, 84 um along the periphery row; the
       precharge's comment gives 2.7 ns to within 20 mV of the supply on 44 fF
       at ss, 1.3 V, 0 C, with no size change.
     - access, pattern and model at every corner
   * - W8
     - The datasheet's mode change set speed before the supply moved, so the
       macro sat at speed 1 below 1.62 V on the way up.
     - a user can leave the range
     - Going up, the supply rises first and then speed goes to 1; going down,
       speed goes to 0 first and then the supply falls.
     - the datasheet, read, not a run
   * - W9
     - ``.ci/run`` sized its jobs by cores alone; two whole-macro runs beside
       CI made the kernel kill eight pattern runs.
     - CI fails when other runs share the machine
     - Jobs are the smallest of the cores, six and the memory available at
       the start over 3.5 GB; ``.ci/run`` prints them with each run's largest
       process.
     - ``.ci/run``'s own output
   * - W10
     - The controller's cell netlists carry no junctions or wire, so
       published setup, hold, access, power and pin capacitance were light
       for the drawn macro.
     - misleads a user
     - Documents name the view and its misses.
     - read, not a run
   * - W11
     - One LVTN spanned both mux legs, 0.11 um from the equaliser's
       standard-threshold pfet (lvtn.3a, lvtn.3b); the sign-off's rules missed it.
     - breaks the kit's rules
     - An LVTN over each leg.
     - ``make kit-drc`` and its planted fault
