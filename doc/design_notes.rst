Design notes
============

Each entry is a design failure met while building the macro, with its cause and
the fix that was made.

Cell
----

Write margin short at ss, 1.3 V, 0 C
   The first cell had a 0.42/0.25 um pull-up and 0.42 um access devices. Its
   write margin was 251 mV without mismatch but 103 mV mean minus 3 sigma over
   30 samples (sigma 45 mV), against 150 mV. In the worst sample q stayed near
   1.1 V with BL at 0 V, because the two access devices in series had too little
   overdrive at ss cold to pull q against the pull-up. The pull-up is now
   0.42/0.50 um and both access devices 0.64 um wide, which gives 308.5 mV mean
   minus 3 sigma (sigma 25.4 mV). RSNM and leakage stay well inside their rows.

Sense amplifier and delay chain
-------------------------------

SR latch hysteresis
   The first latch put the amplifier outputs on the top nfet of each NAND stack,
   so their load depended on the stored state and gave about 30 mV of hysteresis
   towards the previous result. The amplifier outputs now drive the bottom nfet,
   which leaves about 5.5 mV.

Offset too large for an untrimmed 200 mV split
   The first amplifier had a 2/0.15 um tail and 0.15 um latch devices, for an
   offset sigma of 32 mV, so 6 sigma used the whole 200 mV split. A 1/0.3 um tail,
   which keeps the input pair's overdrive low, and 0.3 um latch devices bring the
   sigma to 15.8 mV with the 1/0.5 um pair kept.

Chain barely starved
   In the first chain a 0.84 um starving leg stood in series with a 1 um input
   device, so the starved stages were hardly slower than plain ones and the
   speed pin changed the delay by 5%. The always-on leg is now a copy of the
   read stack (0.42/0.15 um) and the speed leg 0.84 um, which lengthens the
   low-voltage delay by a quarter and raised the weakest split at ss, 1.3 V from
   209 to 230 mV.

Split at SAE too small at fs and sf
   The first ``signoff run`` of the whole configuration, on a clean clone, ran
   ``pattern`` at fs and sf. Both read every word correctly but left a weakest-cell
   split of 157.6 mV at every read at fs and 161.8 mV at sf, in the first read
   after the inverse pass's writes, against the 200 mV floor. The far-end replica
   WL to SAE window was 0.17 ns at tt, 0.18 ns at fs, 0.39 ns at ss and 0.10 ns
   at ff: at full speed the starved stages drove only the next gate, so the
   window was mostly fixed gate delays and pfet-driven edges and did not grow
   when the slow nfet of fs cut the read current. Each starved node now carries
   an nfet gate of 2/1.5 um, about 25 fF, so the starved falls, an nfet current
   into a fixed charge, set most of the window. An 18-cycle slice of the pattern
   at fs then gave a 0.73 ns window and a weakest-cell split of 453 mV. In
   low-voltage mode, with the speed legs off, the old chain already gave 300 mV
   at fs on the same slice. With the loads, whole pattern runs read without error
   and gave weakest-cell splits of 504.8 mV at tt, 453.1 mV at fs and 432.3 mV
   at sf (``pattern --corner tt``, ``fs``, ``sf``), and 267.8 mV at ss, 347.2 mV
   at fs and 326.9 mV at sf in low-voltage mode (``pattern_low --corner ss``,
   ``fs``, ``sf``).

Model
-----

Split at SAE overestimated by the read current at full word line
   The first model took the read current from an operating point with WL at
   the supply and the bitline 0.1 V down, 67.8 uA at ss, 1.62 V, 0 C, and
   gave a split of 1.71 V at SAE against 0.83 V in the macro. The far-end WL
   rises over 0.26 ns, so the cell conducts little at the start of the window.
   The read current is now the charge that the cell draws over the window
   under a WL edge like the far end's, divided by the window. That gave
   1.21 V, still 44 % over.

Split at SAE overestimated by a constant read current
   With the bitline held 0.6 V down, the cell draws 13.0 fC over the window
   at ss, 1.62 V, against 45.9 fC at 0.1 V down, because the low-threshold
   mux leg passes less as the bitline falls. The read charge is now measured
   at both drops, the current is taken as straight between them, and the
   split is solved where the current at half the split's drop discharges the
   sensed node in the window. At ss, 0 C that gave 741 mV against 833 mV in
   the macro at full speed, and 808 mV against 687 mV in the low-voltage
   mode, with the access within 3.0 % and 4.5 % (``signoff sim
   signoff/bhars.toml model --corner ss``). Over every corner in the CI run
   of revision 09bdd24, the model's split is 12 to 25 % under the macro's at
   full speed, but up to 18 % over it in the low-voltage mode (808 mV against
   686 mV at ss, 0 C), where the model_split_low row is therefore optimistic
   by that much. Its worst, 299.6 mV at sf, would still hold 200 mV with
   18 % taken off, and pattern_low judges the split on the macro itself.

Offset bench too slow for CI
   The first ``model_fail`` deck put 64 amplifiers on 16 sense enable chains,
   with 64 cells, in one 7 ns transient, and stepped the split over 25 runs.
   Each run took about a minute. The cells moved to an operating point of
   their own (2 s), SAE now comes from one buffer for each eight amplifiers,
   and the transient is 2.5 ns, so the 21 runs of the offset deck take about
   2.5 minutes. Stepping the split with ``alter`` on the level sources instead
   of ``alterparam`` gave the same 64 offsets and saved little.

Model bench too long for CI
   The first model bench ran the sense deck once for each of the two splits
   and the access benches' eight cycles on the macro, about 12 minutes a run
   on a loaded machine, and CI runs it at five corners and two temperatures.
   The sense deck now measures both splits at once, two bit groups each, and
   the macro runs four cycles (``benches/stimulus/model.inc``): an idle cycle,
   a read of the 0 that the cell holds with dout preset high, a write of 1
   and a read. At ss, 0 C the access and the split came out as before
   (3.163 ns and 7.368 ns).

Read-current cells lost their state at 85 C
   In the first CI run of ``model_fail``, on an earlier revision of this work
   that was not kept, the 64 cells of
   the spread deck read 35 uA on average at ss, 1.3 V, 0 C but 0.2 uA at
   85 C, and read failure came out as 0.13 to 0.22. The deck is an operating
   point, which ignores ``.ic``, so the state each cell settled in was left to
   the solver. The cells now take ``.nodeset``, and at 85 C they read
   32.9 uA with a sigma of 4.2 uA on one sample run outside CI.

Split at SAE off where the mux leg stops following the bitline
   The read charge was measured with the sensed node 0.1 and 0.6 V down, and
   the split was solved on the sensed node and bitline together (37.9 fF at
   ss, 0 C). The sensed node really falls 0.7 to 1.2 V, and the low-threshold
   mux leg stops passing the falling bitline on the way: at ss, 1.62 V, 0 C it
   passes 48 uA at 0.1 V down, 13 uA at 0.6 V and about 1 uA at 0.9 V. The
   bitline then runs ahead and the sensed node falls on its own 12 fF, so the
   model read low at full speed and up to 18 % high in the low-voltage mode.
   The read charge is now measured through the leg at five drops, from 6 to
   85 % of the supply, and the sensed node's capacitance with every leg off.
   Both nodes fall together at the cell's current until the leg can no longer
   carry the sensed node's share, and the sensed node then falls alone at the
   leg's current. The capacitance step at fs, 85 C kept drawing a steady
   0.5 uA after it settled, from the unselected bitlines leaking into the node
   through their legs, which had counted as 8 fF and is now taken off. Over
   ss, ff, fs and sf at 0 and 85 C the model's split came within 9.3 % of the
   macro's in the worse read (``signoff sim signoff/bhars.toml model`` at each
   of those corners, outside CI), and the model_split_agreement rows hold it
   within 15 % at every corner in CI.

Planted chain fault no longer caught
   The planted fault that draws the sense enable chain's loads at minimum
   length was caught by split_fs_hot while the model's split was pessimistic.
   With the split measured over the real swing, the faulted chain gives a
   weakest split of 206.7 mV against the row's 200 mV, and the macro's own
   split with the fault at fs, 85 C is 589.4 mV, about 253 mV for the weakest
   cell (``signoff sim`` of the split and model benches on a copy with the
   fault, outside CI). The fault shortens the window but does not break the
   row, so it stays planted and stands in ``signoff/pending`` as a miss.
   Drawn, the chain fires later than its schematic, and in the CI run of
   revision 0ef0990 the faulted chain left a weakest split of 443.4 mV at
   fs, 85 C, against 514.8 mV without the fault.

Read failure taken from a Gaussian read current
   The first read-failure figure was Q of the mean split over the root sum of
   the amplifier's offset sigma and the split's spread, with the spread from
   64 cells of one mismatch sample. With 14.7 mV of offset against 121 mV of
   split spread, that is close to Q(mu_I / sigma_I), the Gaussian chance that a
   cell's read current reaches zero, and it moved between 1.2e-18 and 5.6e-11
   over the three samples. The kit draws mismatch inside its model
   subcircuits and ignores an instance's ``delvto``, so the shifts now stand as
   DC sources in series with the gates of the eight devices that decide a read
   (the selected cell's read access and read driver, the amplifier's input pair
   and both latch pairs), in units of each device's sigma from the kit's
   mismatch formula for its drawn fingers, on the extracted core with the
   kit's mismatch off. ``bhars/fail_bench.py`` searches for the most probable
   failure point of a read of 0 and of 1 and checks it by importance sampling.

Two shift sources on one word line
   The first shifted core put the read access of both data values behind its
   own source on wl15 in one subcircuit, and KLU stopped with "Timestep too
   small" at the initial time point. Each data value now has its own
   subcircuit (``bhars_core_read0`` and ``bhars_core_read1``), with one source
   on each gate.

Shift parameters taken for node names
   A shift parameter named as its device's new gate node was substituted into
   the node name by ngspice, so the gate joined a node named by the number.
   Parameters are now ``shift_<device>`` and nodes ``gate_<device>``.

Operating point of the read-failure runs
   With every bitline held by ``.ic`` and pre_n high, the transient's operating
   point of eight cores needed dynamic gmin stepping and took 26 s of a 44 s
   run, while the transient took 11 s. The cores now sit at rest with pre_n
   low, which ties the bitlines, and pre_n rises 0.2 ns before wl_en. One
   operating point of a group that reads 0 and 1 unshifted (about 3 s) is
   written with ``wrnodev``, and every later run takes it as ``.nodeset``,
   renamed onto each group and core, so its operating point takes about 4 s.

Failure margin flat away from the boundary
   The first margin was the latch's swing the right way 2 ns after SAE, less
   half the supply. It moved only within a fraction of a sigma of the failure
   boundary, and the search's gradient steps ran off along the p latch to
   10 sigma without the margin changing. The margin is now the time by which a
   read beats the 2 ns, in units of the latch's 0.2 ns regeneration time
   constant, which follows the log of the amplifier's input less its offset.

Full HL-RF steps past the most probable point
   At ss, 1.3 V, 0 C, the first HL-RF step moved a read of 0 from a crossing
   at 12.7 sigma to one at 9.6 sigma, but the next two went to 10.3 and
   9.9 sigma, and a read of 1 from 8.84 to 10.5 and 9.9 (a run of
   ``bhars/fail_bench.py`` outside CI, 18 simulations, 11 minutes). The margin
   bends, so steps after the first now go half way to the HL-RF point, and the
   search keeps the smallest crossing it found.

Importance-sampling draws in one netlist
   The same run put its 24 importance-sampling draws into one netlist, which
   held 6.4 GB. Reads now go at most nine to a simulation, about 2.5 GB.

Controller
----------

wl_en lost its precharge input in synthesis
   wl_en = clk and en_q and pre_n reduces logically to clk and en_q, so yosys
   dropped pre_n and the order "WL only after precharge is off" held by gate
   delays alone. The precharge, wordline-enable, write-enable and latch-gate
   gates are now separate modules that synthesis keeps apart, and the netlist
   writer stops if their mapping changes.

Low-power special cells in the latches
   With no restriction, yosys built the input latches from the kit's
   lpflow isolation latches and buffers. The synthesis script excludes lpflow,
   clock, probe and zero-drive cells, so the latches map to dlxtp_1 and dlrtp_1.

Stock flow dropped the derate after floorplan
   Each stage of the stock OpenROAD flow reads the SDC that the stage before
   wrote, and that copy has no ``set_timing_derate`` and no
   ``set_max_transition``, so repair ran without them. ``flow/stage.tcl``,
   hooked in through ``LAYER_PARASITICS_FILE``, reads the platform's
   parasitics and then those two lines from ``flow/bhars_ctrl.sdc`` again.
   The flow's own last slack then matched the derated figure, 1.40 ns.

Clock tree balanced through the word line gate
   Traced from clk, the tree also ran through the precharge and word line
   gates, and balancing put up to ten ``clkbuf_16`` delay buffers between
   pre_n and the word line gate, about 2.5 ns at the slow corner and 0.14 ns
   of setup slack left. ``CTS_ARGS`` with ``-clk_nets open`` builds the tree
   on the latch gate net alone.

Delay cells as port buffers
   ``buffer_ports`` chose ``clkdlybuf4s15_1``, and the footprint rule then kept
   it from being swapped for a buffer. Edges on pre_n reached 3.9 ns at
   1.28 V and the low-voltage setup check failed by 1 ns.
   ``BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2`` fixed it.

Die too small for the hold buffers
   Detailed placement failed after clock tree synthesis (DPL-0036) once hold
   and port buffers were added to a 50 by 50 um die. The die is 80 by 80 um.

Latch loop cut by the timer
   OpenSTA broke the loop en_q, precharge gate, latch gate at the en_q input
   without a message. The SDC now names that arc, found from net en_q on the
   precharge gate, and stops if the pin is not found.

Port slews over the limit in the low-voltage timing
   The flow repairs at the slow and fast full-speed corners only. Timed
   afterwards on the ss, -40 C, 1.28 V library at the 40 ns period (CI run of
   revision 09bdd24), pre_n and wl_en left their ``buf_2`` port buffers in
   2.00 ns and 1.56 ns against the 1.5 ns that the SDC scales from the
   period. A tighter ``set_max_transition`` on the two ports did nothing,
   because ``repair_design`` sizes a driver against its own pin's limit and
   found none broken at 1.60 V. ``flow/enables.tcl``, hooked in after the
   placement repair through ``POST_RESIZE_TCL``, now swaps both port buffers
   for ``buf_8``. The low-voltage timing then has no transition over the
   limit and 0.44 ns of slack on the worst (``scripts/flow.sh`` on revision
   2f45356), and the row flow_low_slew holds it.

Benches on a controller that the flow does not build
   The benches simulated the controller as yosys maps it (22 cells), while
   the flow synthesises the RTL again and adds port buffers, hold buffers and
   a clock tree (89 cells), so the controller that LVS of the macro matches
   was never simulated. ``make ctrl`` now runs the flow and writes
   ``build/bhars_ctrl.spice`` from its ``6_final.v`` through the kit's cell
   SPICE. The routed netlist lists its ports in another order and leaves the
   clock tree's dummy load's output open, so the writer takes the fixed port
   order and gives an open output a net of its own. With the routed
   controller the access at ss, 0 and 85 C went from 3.19 to 3.08 ns at
   full speed and from 7.21 to 6.95 ns at 1.3 V (``signoff sim`` of access
   and access_low on revision 2cccf45, before the periphery was drawn).

Controller floorplan for the macro
   The 80 by 80 um die left the controller as wide as the decoders and delay
   chain together. It is now 36 by 100 um, as tall as the array with its
   periphery, with the macro's inputs on its left edge and the periphery's
   nets on its right edge (``flow/pins.tcl``). A 30 um wide die failed in the
   power grid (PDN-0185), because the platform's met4 straps need 28.8 um of
   core width.

Column decoder
--------------

Replica WWL fell before the real WWL
   At ss and 1.3 V the replica WWL fell 0.10 ns before the real line, because the
   real path has one more gate, the controller's AND that forms wwl_en. A weak
   NAND2 and inverter, loaded like wwl_en, now sit in the replica path, and the
   replica falls 0.18 to 0.45 ns after the real WWL at every corner run.

Replica loads after the cell grew
   The replica WL and WWL loads were sized for 0.42 um access devices. When the
   access devices became 0.64 um the real lines grew heavier than their replicas,
   so a replica could fall before its line. The replica load gates were scaled to
   the new widths (WL: four gates of 5.12 um, WWL: eight of 12.4 um, still 10%
   over the real line).

Drivers written out one by one
   The row decoder wrote each of its sixteen WL drivers out one by one, and the
   column decoder its four WWL drivers, so a size changed in one place could
   differ from its neighbours. Each is now one subcircuit (bhars_wl_driver,
   bhars_wwl_driver) instanced sixteen and four times, with the reasons for its
   sizes once. The decoders bench on the schematic, at tt and ss, run at the
   revision before and the revision after the change with nothing else
   changed, printed the same 44 figures to every digit: t_wl_up 2.494 ns and
   t_wwl_up 2.699 ns at tt, 2.684 ns and 3.002 ns at ss, in both, 0 ps apart
   on all 13 timing figures.

Replica loads after the cell was drawn
   The drawn cell is 5.24 by 3.87 um, so a WWL runs 248 um of met2 down its
   four columns, not the 48 um first estimated. The WWL wire estimate rose from
   41 to 50 fF and the replica WWL from 120 ohm and 45 fF to 150 ohm and 55 fF,
   still 10% over the real line.

Whole macro
-----------

Pattern run time over 20 minutes
   A 20-cycle slice of the pattern took 130 s on one thread at tt, which puts the
   272-cycle run near 29 minutes. Device evaluation is three quarters of the
   time, at some 80 time points and 5 Newton iterations a point in each cycle.
   Looser tolerances (reltol 2e-3 to 3e-3, trtol 15 to 20) cut the iterations by
   11 to 33% but moved edges by up to 270 ps against a run at reltol 1e-4, where
   the default tolerances stay within 80 ps, so the defaults are kept.

   On an 18-cycle slice the time points were counted in each nanosecond of the
   cycle: a fifth of them followed the input edges, which moved a quarter period
   before the rising clock edge, and about one a nanosecond came from the 1 ns
   step cap while idle. Two cuts were made. The inputs now move with the falling
   clock edge, sharing its breakpoints; this also moves them while the last
   word's WWL is still high, so every cycle tests that the input latches hold
   until WL and WWL are low (order_data at tt is now 0.98 ns, the time from the
   far-end WWL falling to the latches opening). The longest step is a quarter
   period instead of 1 ns. Together they cut the slice's Newton iterations from
   8,387 to 7,305 (13%), and no SAE or dout edge moved by more than 1 ps.
   Fewer saved nodes were not tried: the post needs both storage nodes of every
   cell, and device evaluation, not output, takes the time. The controller's 22
   cells are about 300 of some 4,200 transistors, so fewer of them would save
   little. Device bypass (bypass=1) cut the load time by 23% but moved two
   SAE edges by 26 ps and changed the state dout powers up in, so it was left
   out at first. No read is judged before its address is written, and the
   pattern figures move far less than those edges, so the pattern benches now
   use it (next entry).

   The whole tt pattern then took 36 minutes of wall time on one thread
   (2,168 s, run ``pattern --corner tt`` beside four other pattern runs, which
   share the memory bandwidth; the slice ran about 1.5 times slower with four
   runs beside it than alone). With the delay chain's loads added it took 29
   minutes (1,745 s, beside five other pattern runs). It stays over the 20
   minutes of the plan, so the pattern benches keep ``minutes`` and CI runs them
   side by side.

Pattern benches over CI's CPU budget
   The ten pattern runs took about 370 CPU-minutes, more than the 240 that CI's
   120 minutes hold on a machine with two cores. Device bypass is now set for
   the pattern benches only (``benches/pattern_options.inc``), and every other
   bench keeps the tight settings. The tolerance allowed is no change in any
   count (errors, flips, order violations, weak splits), 10 ps on each order
   margin, 5 mV on the weakest split and 0.05 points on the low-node rise.

   The seven-address walk was run at ss and fs with the default options, with
   bypass=1, and with bypass=1 and reltol=2e-3 (runs ``walk_b0``, ``walk_b1``
   and ``walk_b2`` of a scratch configuration, three side by side). Every count
   stayed zero in all six runs.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss default
        - ss bypass
        - ss bypass, reltol 2e-3
        - fs default
        - fs bypass
        - fs bypass, reltol 2e-3
      * - order_precharge_ns
        - 0.5681
        - 0.5680
        - 0.5027
        - 0.4562
        - 0.4575
        - 0.3744
      * - order_wordline_ns
        - 0.2955
        - 0.2954
        - 0.1484
        - 0.2511
        - 0.2506
        - 0.1285
      * - order_data_ns
        - 1.6618
        - 1.6627
        - 1.5954
        - 1.3392
        - 1.3403
        - 1.2008
      * - split_mv
        - 392.83
        - 392.65
        - 394.77
        - 453.36
        - 453.33
        - 452.17
      * - low_rise_pct
        - 0.4471
        - 0.4473
        - 0.2870
        - 0.4682
        - 0.4682
        - 0.3488
      * - wall time
        - 3:03
        - 2:27
        - 3:03
        - 1:44
        - 1:26
        - 1:18

   Bypass alone stays well inside the tolerance (1.3 ps and 0.18 mV at most).
   With reltol 2e-3 the wordline order margin halves (147 ps less at ss), far
   outside it, so reltol stays at its default. The wall times include netlist
   set-up and the post, and the three runs shared the machine with other
   simulations, so they show the direction rather than the 0.74 of the
   analysis time measured before. The low-voltage pattern uses the same file
   and was not compared on a slice of its own.

Access set by the integration method
   The access benches ran the trapezoidal rule with steps of 0.25 to 0.34 ns
   across the dout edge, and dout rang 78 mV over and 86 mV under the supply.
   References at ss, 0 C bound the step to 10 ps, one over the whole run at
   full speed (803 s) and one over each read in both modes (352 and 579 s);
   bounds of 5 ps, or reltol=1e-4, moved them by 0.6 ps at most. Against them
   the trapezoidal access was 49 ps slow at full speed and 305 ps slow at
   1.3 V, and Gear at the same steps 29 and 146 ps. Tightening trtol, reltol
   or chgtol over the whole run cost two to three times the CPU and still
   missed 10 ps at 1.3 V. ``scripts/stimulus.py`` now gives the access and
   model stimuli Gear and a point on clk every 100 ps from the start of each
   timed read's rising edge to a quarter period after it, since ngspice lands
   a step on every PWL point; without points on the ramp itself WL came 8 ps
   early. With that setting the access at ss, 0 C is 3.110 ns (5.3 ps over the
   reference) and 7.218 ns (3.6 ps over), and the model's macro run lands
   within 7.6 ps of its own reference (runs of ``signoff sim`` at ss, 0 C
   re-run in ngspice with only ``.tran`` and ``.option`` changed, outside CI).
   An access run takes 110 s in place of 74 s at full speed and 151 s in place
   of 93 s at 1.3 V, and a model macro run 96 to 106 s in place of 62 to 65 s.

Pattern runs killed for memory
   Each pattern run holds about 3.1 GB, and CI runs six side by side on a
   machine with 23 GB. In the first whole ``.ci/run`` on a clean clone two
   ``pattern_low`` runs were killed by the kernel for memory, because further
   ngspice runs had been started beside CI. Nothing else heavy runs beside
   ``.ci/run`` now; six pattern runs at a time leave about 4 GB free.

   The same happened once more while ``make crossings`` ran: with two
   whole-macro runs of its own and five started beside it, seven held
   22 of the 23 GB, and the kernel killed the crossing's access run at
   ff_passive_high and a pattern_low run started beside it. The crossing's access
   runs were then repeated alone (``python3 scripts/crossings.py --only access
   --jobs 1 --macro-jobs 1``), which also rewrote ``doc/crossings.rst``.

Drawn core
----------

Sense amplifier tracks crossing
   The first placement of the sense amplifier ran every net on a met1 trunk at
   the cell's sides, and each channel between rows kept one fixed order of
   tracks, so a drop from the row below could cross the drop of another net from
   the row above; Magic's full rules failed at the vias and on met2. The latch's
   own nets now run on met3 over the middle of the rows, left mirroring right,
   and each channel orders its tracks so that no drop crosses another net's drop,
   giving each row a track of its own where no order serves. DRC and LVS of
   bhars_core then passed (``signoff run signoff/bhars_core.toml``).

Core probes lost in the extracted netlist
   The macro's benches set and save the core's storage nodes as
   ``xmacro.xg0c0.xcol.xr0.q``. The extracted core is one flat subcircuit, where
   that net is ``xcol_xr0_q``, and signoff renames such probes only on instances
   at a deck's top level, while the cores sit inside xmacro; ngspice stopped with
   ".ic syntax error" (run ``access --corner tt``). ``bhars/probes.py`` now names
   the core's inner nets flat, and ``scripts/stimulus.py --schematic`` writes
   the hierarchical names for a ``signoff sim --schematic`` run.

Read-current spread wider on the drawn cell
   The weakest split was scaled with a spread of 0.16, typed in from one
   cell_read run at ss and 1.3 V on the schematic. The drawn cell, extracted,
   over 30 samples at every corner and both supplies, gives 0.187 at fs and
   1.3 V (36.1 uA mean, 6.75 uA sigma), where the slow nfet read stack has the
   least overdrive; ss at 1.3 V gives 0.165 (``make spread``). The weakest cell
   now reads with 0.43 of the mean split instead of 0.52; ``benches/read_spread.inc``
   is written by ``scripts/read_spread.py`` and read by both the read bench and
   the pattern analysis.

Access slower on the extracted core
   At ss the access rows on the schematic gave 2.47 ns at full speed (0 C) and
   6.18 ns at 1.3 V (0 C), runs ``access --corner ss --schematic`` and
   ``access_low --corner ss --schematic`` with the hierarchical probe names.
   With the first drawn core extracted they gave 3.43 ns and 7.89 ns (runs
   ``access --corner ss`` and ``access_low --corner ss``). A deck that also
   timed WL, the replica WL and SAE showed WL and SAE within 0.15 ns of the
   schematic but SAE to dout grown from 0.54 to 1.36 ns. The first sense
   amplifier stacked nine rows in 43.4 um, and its extracted wiring held
   15.3 fF on sae, 12.3 fF on each of outl and outr, about 10 fF on dil and
   dir and 7.5 fF on dout, none of which the schematic holds. Added to the
   schematic as lumped capacitors, the latch nets (outl, outr, dil, dir, tail)
   cost 0.37 ns and the output side (q, qb, dout, sae) 0.43 ns.

   The sense amplifier was redrawn in six rows, 18.74 by 30.13 um: the output
   stage and SR latch at the bottom beside the sae and dout pins, the reset
   devices between the p latch halves, and the input pair on both sides of the
   n latch quad at the top, so that each pair drain sits beside the latch
   source on its net. sae and dout now have one met1 trunk each, and the
   router doubles only the busiest net of a channel whose order has a cycle.
   The wiring fell to 6.6 fF on sae, 11.2 fF on each of outl and outr, 5.1 fF
   on dil and dir and 4.1 fF on dout, and the access at ss to 3.17 ns at full
   speed (0 C) and 7.37 ns at 1.3 V (0 C), inside the limits of 5 and 15 ns
   and the stretch of 10 ns. The rest of the gap to the schematic stays in the
   latch's cross-coupled nets.

Sense amplifier redraw
   Three tries failed on the way. With the input pair in the middle of the n
   latch rows, each latch quad's halves sat 5 um apart and outl and outr rose
   to 14.5 fF, so the pair moved outside the latch. The li1 strap that ties a
   dummy's gate to its diffusion was narrower than the gate contact's pad and
   left a 0.13 um notch (li.3, 24 errors in Magic and 8 in KLayout), so it is
   now as tall as the pad. A single sae track beside outl but not outr coupled
   0.58 against 0.35 fF into the two latch halves, so the sae track and the
   rails now sit only beside mirror partners or unmatched nets and reach as far
   on both sides of the axis (0.66 and 0.62 fF).

   The crossings' access and access_low runs were repeated on the redrawn core
   (``python3 scripts/crossings.py --only access access_low``), the only
   crossing benches that instance it.

Weakest split short at ss, 1.3 V, on the extracted core
   In the whole ``.ci/run`` on a clean clone, ``pattern_low`` at ss read every
   word correctly but gave a weakest-cell split of 190.8 mV at SAE, under the
   200 mV floor, so all 392 reads counted as weak and function_low failed. The
   raw split was 444 mV, scaled by one less three times the drawn cell's
   spread of 0.19 (0.43). On the schematic the same figure was 267.8 mV with a
   spread of 0.16 (0.52) and a raw split of 515 mV. Both changes pull the same
   way: the drawn cell's spread is wider at 1.3 V, and the extracted core puts
   more capacitance on the bitlines and the sense pair. The other corners pass
   at 1.3 V (sf 224.5 mV, fs 253.0 mV, tt 261.5 mV, ff 348.2 mV), and every
   corner at full speed (ss 267.5 mV).

   Attempt 1 made the three MOS loads of the delay chain 25% larger (2.5/1.5 um
   in place of 2/1.5 um). In the read bench at ss this lengthened the
   low-voltage window from 2.57 to 2.96 ns (access 3.55 to 3.94 ns) but raised
   the split only from 510 to 521 mV (weakest 219.4 to 223.9 mV), and at sf
   from 605 to 618 mV. The split is capped by the PMOS mux leg, which passes
   the falling bitline to the sense pair only down to about 0.5 V under vdd at
   ss and 1.3 V (sblb 0.80 V at SAE), so a longer window buys little. The
   change was undone.

   Attempt 2 made the mux leg a low-threshold PMOS pair
   (sky130_fd_pr__pfet_01v8_lvt, W 0.84, L 0.35, the shortest the device
   allows), drawn under LVTN that covers each gate by 0.18 um; the legs grew
   0.2 um outward and the core's size is unchanged. In the read bench at ss
   (runs ``read_base`` and ``read_lvt``, ``signoff sim ... read --corner ss``)
   sblb at SAE fell to 0.58 V in place of 0.81 V at 1.3 V, the split rose
   from 510 to 745 mV (weakest 219.4 to 320.3 mV), and at 1.62 V from 713 to
   905 mV; window and access moved by 5 ps at most. The read bench at tt, ff,
   sf and fs read without error. ``pattern_low`` at ss on the extracted core
   (run ``plow_ss_lvt``, ``signoff sim ... pattern_low --corner ss``) then read
   every word with a weakest split of 286.5 mV and no weak read, so
   function_low left ``signoff/pending``. DRC, LVS and core_read of
   ``signoff/bhars_core.toml`` pass with the low-threshold legs. No third
   attempt was needed.

CI over its time with the extracted core
   The whole ``.ci/run`` on a clean clone of revision c691d39 took 4,768 s
   (79.5 minutes) on eight cores, over the 75 minutes set for it, and its
   simulator runs used 401 CPU-minutes, 161 over the 240 that two cores hold
   in 120 minutes. ``signoff run signoff/bhars.toml`` took 4,694 s (spec 4,484
   s, faults 210 s) and 397 CPU-minutes, ``signoff/bhars_core.toml`` 60 s and
   4. The ten pattern runs, six side by side, took 33 to 38 minutes each
   (``pattern_low`` at ss the longest), two waves of about 38 minutes, and
   hold nearly all of the excess. Each run was 29 to 36 minutes on the
   schematic before device bypass; bypass took about a fifth off on a
   slice. The extracted netlists, whose cells each carry 42 capacitors of a
   few attofarads to a few hundred, are the likely reason it came back, but no
   run has split the two. Bringing
   the run under 75 minutes needs each pattern run under about 35 minutes
   beside five others.

   What takes the time was then measured with ngspice's ``rusage`` on the
   first 800 ns (40 cycles) of the full-speed pattern at tt, taken from that
   CI run's deck with the simulator set-up that signoff writes, one thread
   each, in ``build/speed``. Netlist set-up is about a minute of each run; the
   rest is the transient, about 6 Newton iterations a time point, most of it
   in device and capacitor evaluation.

   - The extracted netlists cost up to about a fifth: the same slice on the
     schematic took 201 s of analysis against 252 s extracted, with the same
     number of iterations and time points, but 25% more load time and four
     times the truncation-error time, which comes from the capacitors. The
     schematic slice ran with three runs beside it and the extracted one with
     five, so a few percent of that gap is the load on the machine.
   - Six copies of the slice side by side took 274 to 285 s each and five
     took 260 to 271 s, so one run fewer beside it saves about 5% and does not
     pay for the slot it gives up.
   - Options on the same slice, each against bypass alone: vntol=1e-4 took
     6% off and abstol=1e-10 1% (run in one batch of six with the reference),
     and vntol=1e-3 11% (254 against 284 s, 6% fewer iterations, run side by side
     with its own reference). trtol=10 took 11% off and method=gear made it
     39% slower, but those two ran in a later batch of four and were compared
     with the first batch's reference, so they show only the direction. Only
     36 of 19,114 time steps of ``pattern_low`` at ss reach the 5 ns limit,
     so a longer limit would save nothing.
   - On the seven-address walk at ss and fs (runs ``walk_base``,
     ``walk_trtol``, ``walk_vntol`` and ``walk_vntol3``, with the low-threshold
     mux leg), trtol=10 moved the data order margin by 180 ps and the weakest
     split by 23 mV, far outside the tolerance, and was left out. vntol=1e-4
     moved no margin by more than 0.6 ps, and vntol=1e-3 moved the order
     margins by 1.9 ps at most, the weakest split by 0.5 mV and the low-node
     rise by 0.002 points, with every count still zero.

   The pattern benches now set ``vntol=1e-3`` beside bypass
   (``benches/pattern_options.inc``); the other benches keep the tight
   settings. ``.ci/run`` also runs the drawn core's configuration beside the
   macro's on the two cores that the macro's six runs leave free.

   The whole ``.ci/run`` on a clean clone of revision afe793b, with the
   low-threshold mux leg and these settings, then took 3,332 s (55.5 minutes)
   on eight cores. ``signoff run signoff/bhars.toml`` took 3,320 s (spec
   3,219 s, faults 101 s) and 289 CPU-minutes, and
   ``signoff/bhars_core.toml`` 128 s beside it and 3. The ten pattern runs
   took 1,436 to 1,729 s each (``pattern_low`` at tt the longest), against
   2,026 to 2,313 s in the run of c691d39. The tolerance study gives about a
   tenth of that drop to vntol; what gave the rest (the mux leg, or the load
   on the machine) was not split by a run. The wall time is inside the 75
   minutes set for it. The 293 CPU-minutes of all simulator runs are still 53
   over the 240 that two cores hold in 120 minutes, and nearly all of them
   are the ten pattern runs; no cut inside the tolerance was found for that
   yet.

CI passed a failed sign-off
   The first whole ``.ci/run`` with the model, on an earlier revision of this
   work that was not kept, ended with exit 0 although
   ``signoff run signoff/bhars.toml`` gave SIGNOFF FAIL. ``time -o`` writes
   "Command exited with non-zero status 1" above its figures when the command
   fails, the CPU sum read both lines as one number, and the shell's arithmetic
   error skipped the return of the run's status. The sum now reads only the
   line of two numbers. The failure itself was four full-speed pattern runs
   killed by the kernel for want of memory in the run's fourth minute, when
   whole-macro simulations of 3 GB each, started outside CI, ran beside the
   six of CI. The run was repeated with nothing beside it.

CI time with the model and the flow
   The whole ``.ci/run`` on a clean clone of revision 09bdd24, with the model,
   ``model_fail``, the split, logic and flow benches and the OpenRAM
   dual-port cell's read margin added, took 4,124 s (68.7 minutes) on eight
   cores, inside the 90 set for it. ``signoff run signoff/bhars.toml`` took
   4,101 s (spec 3,981 s, faults 119 s) and 398 CPU-minutes, and
   ``signoff/bhars_core.toml`` 115 s beside it and 3. Each model run took
   about 6 minutes and each ``model_fail`` run about 5, and the longest
   single run was ``pattern`` at ff, about 29 minutes (times read from the
   run folder's files). The 402 CPU-minutes of all simulator runs are 162
   over the 240 that two cores hold in 120 minutes: the ten pattern runs are
   about 275 of them, the ten model runs about 60 and the six ``model_fail``
   runs about 29. This budget stays unmet.

Read-failure row at fs left unmeasured
   In the CI run of revision c694c21 the read_fail_fs row came out as not
   measured: it takes no mismatch samples, so signoff sets no
   ``SIGNOFF_SEED``, and the read-failure bench stopped on the missing seed.
   As a stretch row it did not fail the run. The bench now gives the
   importance-sampling draws the first sample's seed where none is set, and
   ``signoff sim signoff/bhars.toml model_fail --corner fs --at temp=0`` on
   revision 227ea75 gave 1.2e-16 (beta 8.20), about 4 CPU-minutes a run.

CI time with the repairs of the fourth review
   The whole ``.ci/run`` on a clean clone of revision c694c21 took 4,127 s
   (68.8 minutes) with 6 jobs, set by the cores (23.6 GB available at the
   start). ``signoff run signoff/bhars.toml`` took 4,116 s and 398
   CPU-minutes, its largest process 3.3 GB, and ``signoff/bhars_core.toml``
   89 s and 2 beside it, 401 CPU-minutes in all against 402 for revision
   09bdd24. Gear and the read step bound added about 16 CPU-minutes to the
   access and model runs and the model's five-drop read charge about 6,
   while the seven read-failure runs of about 3.7 CPU-minutes each replaced
   six runs of about 5. The fs read-failure run did not simulate in that run,
   so the next will hold about 4 more.

Whole macro drawn
-----------------

Wells and n implant broken where columns abut
   The cell's n-well stops 0.3 um and its n implant 0.075 um short of each
   side, which suits a single column, so the first array broke nwell.2a and
   nsdm.1 at every column side. The array now bridges both across each side.

Column lines shorted across words and bit groups
   din, din_n and col_n ran on met1 across the whole column pitch, so
   abutted columns would have joined every word's select and every bit's data.
   They now stop 0.07 um short of each side, and the array carries col_n,
   WWL and the data on met3 and met4 buses with via stacks down to each
   column. The drawn core changed with them and still passes its checks, with
   sae coupled to sbl and sblb by 0.3157 and 0.3123 fF as before.

Sense amplifier supplies crossed in the array
   The array's straps took the right-hand sense trunks as vdd then vss, while
   the amplifier has them as vss then vdd, and LVS of the array found vdd
   shorted to vss. The strap positions are now taken from the amplifier's pins,
   mirrored about the sense pair's axis.

Buses too close for their vias
   0.4 um via2 pads on 0.3 um met3 buses at 0.6 um broke m3.2, met4 jogs with
   ends on the centre line broke m4.1, and one via1 pad stood 0.12 um from a
   supply line. The buses are 0.34 um wide at 0.65 um, the jogs have square
   ends and the via is turned.

Data pins that no lead could reach
   Each din line ended in a met3 pad, and the pads of din_q and din_qn
   alternated 0.62 um apart, closer than a met3 lead and a pad can pass. The
   lines now end on met4 without a pad, and the macro continues them on met4.

Probes lost in the extracted columns
   Once the columns were extracted, the generated ``.ic`` and ``.save`` lines
   named their cells' nodes in the schematic's hierarchy and ngspice found
   none of them. ``bhars/probes.py`` now writes the flat names of an extracted
   cell, and the pattern post script reads either spelling, which the walk on
   the flat macro also needs.

Row decoder rules at the driver contacts
   Two li1 shapes 0.005 um apart at each row's driver contact broke li.3, thin
   li1 slivers at the ends of the taps broke li.1, and a via pad of the replica
   row's vdd stub came 0.11 um from the wl_en line. The li1 joins are taller,
   the tap ends are covered and the vias stand upright.

Sense enable chain slower once drawn
   The drawn chain delays SAE from rwl by 0.857 ns at tt and 1.254 ns at ss at
   full speed, 36 % more than its schematic's 0.629 and 0.914 ns, because its
   channel wiring puts 3 to 6 fF on each inverter and starved node. A longer
   chain widens the split at SAE and lengthens the access. Nothing was changed
   for it: every bench simulates the drawn chain, and the rows take its delay
   as it is.

Replica WWL lighter than a real WWL
   The drawn replica WWL carries 18.0 fF of wire, where a real WWL carries
   about 89 fF (four columns and the met3 bus). It still falls 0.28 ns (tt)
   and 0.41 ns (ss) after the real WWL's far end, because its enable stage is
   slow, and the pattern benches' order margins check that at every corner.

Wire loads counted twice
   The macro netlist kept its estimated wire capacitors when the columns and
   decoders were drawn, so bitlines, word lines, pre_n and the WWL's column
   runs carried both an estimate (9.3 fF on each bitline, for example) and the
   extracted wire (about 13.5 fF). ``spice/bhars_macro.spice``, which LVS
   matches, now holds instances only, and ``scripts/macro_wires.py`` writes
   ``spice/bhars_macro_wired.spice`` with one capacitor for each net between
   the leaves, from the drawn macro's wire lengths and the kit's line
   capacitance (0.076 to 0.086 fF/um over the substrate). The benches include
   that netlist. Those figures have no neighbours, so they are low next to the
   0.28 fF/um that extraction gives a WL inside the array.

Macro straps and stripes
   The flow draws the controller's met5 stripes as paths, so the macro script
   found none until it read them from their pin rectangles. A vss via4 pad
   stood 0.01 um from the vdd strap (m4.2), column straps reached the din met4
   band, and a strap row's via stack merged with a stripe's. The vss strap was
   moved, the straps start above the band and rows near a stripe crossing are
   skipped. The LEF writer at first read the macro's boundary from the
   flattened hierarchy, which holds every block's own boundary, and now reads
   the top cell's.

Setup and hold taken up from the wrong netlist
   A stopped bisection run took up the figures of the committed CSV as
   already closed, and those came from the yosys netlist at ss and ff. The
   script now keeps a stopped run's figures in its work folder, stamped with
   the controller netlist's hash, and takes them up only for that netlist.

Setup quoted from the older bench
   The datasheet's setup came from ss and ff, bisected on revision 8c31eab
   with the decoders and the delay chain as schematics. fs, bisected on
   revision 9009981 with every leaf extracted, gave setups 0.52 to 0.77 ns
   longer at 0 C, 1.3 V (2.464 ns for addr), and addr0 rising at ss, 0 C,
   1.3 V came out 1.848 ns on the later revision against 1.428 ns before. The
   datasheet now quotes fs, and the ss and ff figures are to be bisected
   again.

Read-failure runs stopped at their first step
   With the drawn leaves, every read-failure run stopped with "Timestep too
   small" at the first step of a batch's transient. The twelve load cells on
   the selected word line of each group had no held state, and took whatever
   the operating point's guesses gave them. They are now held at a 0, which
   let the searches at ss and fs, 0 C run through (``signoff sim`` of
   model_fail with these changes, outside CI: 5.3e-21 and 1.1e-17). A
   batch still stopped now and then from the guided operating point, so such
   a batch is run again without the guesses. At fs a search step put its
   target well inside the boundary, where the margin stays flat, and the
   bracket missed the crossing, so a missed bracket now scans on out to the
   search's reach. In the CI run of revision 0ef0990 every sample at ss, 85 C
   stopped at its first step with and without the guesses, so read_fail was
   not measured there. Those batches had a converged operating point and
   failed within their first 0.5 ps, from the 12.5 fs first step that a
   10 ps print step gives. With a 1 ps print step ngspice starts at 10 fs,
   and all 25 batches that had stopped, in that run and in one after it,
   went through, while a batch that had run before moved by under 1 uV.
   ``signoff sim`` of model_fail at ss, 85 C with three samples then
   stopped no batch and gave 1.283e-24 (outside CI), and so did the CI run
   of revision 9009981, where no batch at any condition stopped.

CI time with the whole macro drawn
   The whole ``.ci/run`` on a clean clone of revision 0ef0990 stopped after
   114 minutes (the specification's configuration alone 6,779 s and 598
   CPU-minutes, its largest process 3.85 GB), against the 85 minutes set for
   it, with 6 jobs (23.4 GB available). With every leaf extracted a pattern
   run holds 3.7 GB, not 3.1, and takes 33 to 44 minutes, 377 CPU-minutes for
   the ten, and the read-failure runs took longer where a batch ran again
   without the guesses. The specification's configuration ended SIGNOFF FAIL,
   because the model bench found no wl_en edge in its front end at sf, 0 C,
   1.3 V, and the whole macro's configuration did not run. Jobs are now sized
   by 3.75 GB a whole-macro run, which gives the same 6 jobs on this machine.

   The whole ``.ci/run`` on a clean clone of revision 9009981, with the front
   end and the read-failure batches mended and huge pages under the
   simulators, passed in 99 minutes with 6 jobs (23.5 GB available) and 552
   CPU-minutes of signoff runs. The specification's configuration took
   5,623 s and 538 CPU-minutes: 363 for the ten pattern runs, 100 for the
   model bench, 27 for the read-failure runs (67 before) and 48 for the rest.
   Its pattern runs fill all six jobs for 38 minutes and four of them for 37
   more. Run alone, a pattern run would take about 23 minutes by the 400 ns
   slice below, so the memory that six runs share and the two waves set most
   of the wall time. Both figures stay over their marks.

Model front end clocked before reset reached the latches
   In the routed controller rst_n passes two hold buffers on its way to the
   en latch's reset. In the CI run of revision 0ef0990 the model's front-end
   deck raised clk 1.85 ns after rst_n, and at sf, 0 C, 1.3 V it gave no
   wl_en edge, so the six model rows had no value there and the run failed.
   clk now rises 5.85 ns after rst_n. ``signoff sim`` of the model bench at
   sf, 0 C then measured 1.352 ns from clk to wl_en at 1.3 V and met all six
   rows (access agreement 3.0 and 2.1 %, split agreement 8.1 and 7.5 %,
   weakest split 397.4 and 302.8 mV), outside CI. The CI run of revision
   9009981 met the six rows at every condition.

Whole-macro runs bound by memory
   A whole-macro ngspice run holds 3.6 GB, most of it the kit's model cards
   copied for each of its 4,692 transistors, and at each step it walks the
   device data of all of them. A 400 ns slice of the tt pattern deck of the
   CI run of revision 0ef0990, run by hand in ngspice, took 99 s of
   transient analysis alone and 150 s beside four others, so six runs side
   by side lose a third of their speed to the memory. With the heap on
   transparent huge pages (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, which
   ``.ci/run`` and the Makefile export) the slice took 126 s in place of
   146 s beside three copies without them, and its waveforms came out the
   same to the bit. In the CI run of revision 9009981, where every run had
   huge pages, the gain was far smaller: the five full-speed pattern runs
   took 33 to 38 minutes against 34 to 39 in the run of 0ef0990, and the five
   low-voltage ones, four of which ran after the first wave, 33 to 41 against
   37 to 45. Without its extracted capacitors the
   slice took a fifth less time. Grounding the coupling capacitors under
   0.1 fF saved 12 % of the transient and was not taken up.

CI past its 120 minutes on a slower machine
   The whole ``.ci/run`` on a clean clone of revision b48db8b took 8,718 s
   (145 minutes) on eight cores with 6 jobs, past the 120 that CI allows.
   Its decks were those of revision 9009981, which passed in 99 minutes, but
   its signoff runs summed 811 CPU-minutes against 552, and each pattern run
   took 45 to 57 minutes against 33 to 41, so the machine itself ran about
   half as slow again. Two costs that leave the waveforms alone were cut.

   Every whole-macro bench set the array by an ``.ic`` on both storage nodes
   of each cell. The operating point's load time grew with the number of
   ``.ic`` nodes (the cause inside ngspice was not traced), and with 512 such
   nodes the operating point of the walk at tt took 122 s
   against 164 s of transient analysis (the deck that ``signoff sim`` wrote,
   run by hand with ``rusage``, three runs side by side). Each cell's latch
   drives qb from q, so q alone is now set, in the model's decks too. The
   walk's operating point then took 47 s, ``signoff sim`` of the walk at tt
   gave every figure as before to the fifth digit, and that of the model
   bench at tt gave the same figures at 0 C and moved four at 85 C by
   0.03 % at most. In the CI run of revision e923b67 (below) the access at
   ss, the leakage, the walk and the tt pattern came out within 0.01 % of the
   run of b48db8b, and the power at 319.3 uW against 318.9.

   The model's clock and decoder, read-charge and sense-amplifier decks
   stepped at 5 ps at most over the whole run. At 10 ps the clock and
   decoder deck took 42 % less transient time and moved no delay by more
   than 0.4 ps at tt, 85 C and ss, 0 C in either mode, the sense amplifier
   deck moved no delay by more than 0.2 ps, and the read-charge deck moved
   the read charges by 0.03 % at most and the last and smallest, 0.04 fC, by
   0.5 % (the decks that ``signoff sim`` and CI wrote, run by hand). The three
   decks now step at 10 ps at most. With both changes, ``signoff sim`` of the
   model bench at tt moved the model's access by 1 ps at most, the access
   agreement by 0.05 points and the split agreement by 0.01 points.

   The whole ``.ci/run`` on a clean clone of revision e923b67, with both
   changes, failed. The full-speed pattern runs at ss and fs had not ended
   when the bench's 60-minute time-out stopped them, while those at tt, ff
   and sf took 56 to 58 minutes and the low-voltage ones 55 to 65. The
   low-voltage pattern run at ss was killed by the kernel for memory when a
   seventh whole-macro run, started by hand outside CI, joined CI's six.
   Every pattern run that ended counted no error and no flip, and the other
   22 rows of the specification's configuration were met. The pattern
   bench's time-out is now 90 minutes, as the low-voltage bench's is. On a
   machine this slow the ten pattern runs alone, at most six side by side,
   take two waves of about an hour each, so the whole run cannot end inside
   CI's 120 minutes there, whatever the other benches cost. On the machine of
   revision 9009981 the two waves took 75 minutes.

   A later study looked for CPU time that the waveforms could give up, on
   the walk deck that CI wrote for revision e923b67 (made for ss and fs by
   the corner's model includes, run by hand with ``rusage``, two to six side
   by side). The walk at tt took 362 s alone and 375 s with five beside it,
   so the runs barely slow each other and the machine's own speed sets the
   time. Its operating point took 67 iterations of about 1.7 s each for the
   256 ``.ic`` nodes, against 30 ms for a transient iteration, and at ss,
   where the direct solution failed and gmin stepping followed, 180
   iterations and 290 s of the run's 548 s.

   - ``.option noopiter`` gave every figure of the walk at ss, of the
     model's macro deck at tt, 0 C, 1.3 V and of the access at ss, 0 C to
     the last printed digit. It took 21 to 30 % off those three runs, whose
     direct solution fails, and added 8 % to the walk at tt, whose direct
     solution converges. Over CI's whole-macro runs, about a quarter of
     which fail it directly, that nets about 10 CPU-minutes, so it was left
     out.
   - chgtol=1e-13 halved the time steps but moved the order margins by up
     to 370 ps at tt and ss and gave 25 order violations at fs, and xmu=0.4
     took 3 to 6 % off the steps and moved the margins by up to 200 ps.
   - ``.nodeset`` on q in place of ``.ic`` flipped 128 cells at ss, where
     gmin stepping released it.
   - ``uic`` skipped the operating point (244 s against 362 s at tt), but
     the supply that stepped on at 0 s raised a low node by 16 % of the
     supply and broke the order checks in the first cycle.
   - Sparse 1.3 in place of KLU spent more than five minutes on the
     operating point at tt, against two.
   - Each whole-macro run holds 3.6 GB, 0.77 MB for each kit transistor,
     because every instance carries its own copy of the kit's binned
     models. A compressed swap device (zram, lz4) stored that at 1.23 to 1
     only, and with eight runs side by side the kernel killed one for
     memory, so CI keeps six jobs.

   The specification's configuration therefore needs about 750 CPU-minutes
   on a machine of this speed, of which the ten pattern runs take about 500,
   and six jobs give at most 720 in CI's 120 minutes. CI cannot end in time
   on such a machine with the pattern that the specification sets at every
   corner in both modes.
