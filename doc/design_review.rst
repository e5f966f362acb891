Design review
=============

The plan of the column was reviewed before design work by reading and hand calculation. The table keeps
each serious finding with the test or run that now covers it. Figures are from ``signoff sim`` runs of the
schematic at tt unless the row says otherwise; the run that made each one is named in the last column.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure at tt
   * - O1
     - With ``wlb`` at vdd the hv blocking device has about 0.2 V of overdrive at ss_cold and sf_cold,
       saturates near 48 uA, and the margin range cannot tell 5 kOhm from 10 kOhm.
     - ``wlb`` is bootstrapped to about 1.8 vdd during a read by a cmim (block ``wlb_boost``).
     - Bench ``read_cells`` (rows misread_margin), margin-range differential +68.8 / -68.9 mV (5 kOhm / 30 kOhm); bench ``cell_path``
       (row cell_current_monotonic) prints the cell current at 1, 3, 10, 20 and 40 kOhm: 208.6 to 27.8 uA at
       tt, falling at every step at all five corners and at the four crossings.
   * - O2
     - Latch kickback onto unequal bitlines (``bl`` about 30 fF, ``rbl`` about 8 fF) gives tens of mV of
       systematic offset and moves the trips by several kOhm.
     - ``rbl`` is a dummy bitline with 16 dummy cells, a dummy program-driver drain and the same wire.
     - Bench ``trip`` (rows trip_margin, trip_normal): 10.01 and 95.1 kOhm; the same bench prints
       ``V(bl) - V(rbl)`` just after ``sae`` at 0.9 and 1.1 times each leg: +8.2 / -7.7 mV (margin) and +4.1 / -4.2 mV (normal).
   * - L1
     - A pulse on VPP with VDD at 0.7 V and every input held high: a pad-supplied enable shifter lifts
       ``en_hv`` and the cells carry 10 to 20 uA.
     - The enable shifter is supplied from ``trig_b``; the overrides are driven by ``trig_fast``; the trigger
       cmim is more than 20 times its load.
     - Bench ``pulse`` at VDD 0, 0.33 and 0.7 V (row pulse_cell_current), clean-clone CI run of commit
       d066c78 with the seven drawn cells extracted: 0.042, 0.042 and 0.112 uA at tt, the largest of the
       five corners at 0.7 V; peak ``en_hv`` 0.132, 0.132 and 0.120 V; peak vpp_col 0.063, 0.063 and
       0.055 V.
   * - L2
     - A fast power-up with VPP tied to VDD fires the trigger for 1.4 to 1.9 us and the first boot read
       returns garbage.
     - A VDD-level ``ready`` output is held low by the trigger; the sequencer waits for ``ready`` and then
       4 us.
     - Bench ``column`` starts from a 100 ns ramp of VDD and VPP together (row read_tt): 96 bits. The ramp holds ``ready`` low while the trigger
       is charged, and the sequencer reads 4 us after ``ready``. Bench ``sequencer_tb`` (row
       sequencer_bench) has a late ``ready`` (12 us), ``ready`` dropping during the wait and during the
       reads: 0 of 12,431 checks failed. Bench ``power_up`` (``doc/records/power_up.txt``, outside CI):
       ``ready`` rises 0.64 to 1.24 us after the ramp starts.
   * - L3
     - The P4 budget was set at tt; the hv PMOS mobility roughly halves by 105 C, so a switch sized at tt is
       about 60 Ohm at fs_hot.
     - P4 plus wiring at most 30 Ohm at fs_hot, 350 um at L = 0.5 um.
     - Bench ``program`` (rows program_drop, program_switch_current): drop 68.4 mV and P4
       17.1 Ohm at tt; 88.0 mV and 22.0 Ohm at fs_hot in the recorded run of ``doc/records/program_fs_hot.txt``.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Status
   * - 1
     - The misread, differential and access-time rows are required on extracted netlists of the sense
       amplifier, precharge and reference, but ``read_cells`` simulates their schematics and the
       configuration of kind models would judge those rows on the schematic. A drawn leg's capacitance or
       unequal latch wiring costing 25 mV at ``sae`` would use up the blank-cell differential unseen.
     - Fixed. The sense amplifier, precharge and reference are drawn by ``layout/*.py``, each with its own
       configuration of kind analog (DRC, LVS, extraction and one row on the block alone), and every bench
       of the column simulates their extracted netlists. The wiring capacitance of ``bl`` and ``rbl`` agrees
       within 1 % in the sense amplifier (6.38 / 6.33 fF) and precharge (1.42 / 1.42 fF); in the reference
       ``rbl`` carries 0.44 fF more (5.79 / 5.35 fF), inside the replica access devices.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure
   * - F1
     - Some mismatch runs of ``read_cells`` (3 of 30 at tt) stopped at the operating point after gmin and
       source stepping failed.
     - The deck set both nodes of the output latch, which defeated gmin stepping; at -40 C the operating
       point still failed with every node at NaN. ``read_cells`` and ``trip`` now start from zero with the
       supplies ramped in 1 ns and the trigger, ``wlb`` and the output latch set, so no operating point is
       solved. The supply has 10 pF of decoupling and the charge tolerance is 0.05 fC, after 3 runs at
       ff_hot stopped at the strobe with 0.1 fC and no decoupling.
     - Rows misread_normal, misread_margin and misread_low_supply (300 runs of ``read_cells`` in CI): 0 runs
       failed, 0 misreads; ``doc/records/operating_point.txt`` counts the runs whose log shows a transient
       operating point: 0.
   * - F2
     - CI took about 270 CPU minutes, past what a 2-core machine can land in 120 minutes.
     - The column bench waits 20 clocks after ``ready``, stops once both sequencers are done and drives
       each input through one kit inverter; ``read_cells`` reads four cells in 200 ns with no operating
       point; ``trip`` splits off ``cell_path``; ``pulse`` takes a 0.5 ns maximum step.
     - The whole ``.ci/run`` on a clean clone: 7953 s user and 37 s system time (133.2 CPU minutes), 17.3
       minutes on 8 cores, before the model, the sequencer's benches and the flow were added; with them,
       9724 s user and 62 s system (163.1 CPU minutes), 21.8 minutes (``doc/records/ci_time.txt``). The
       150 CPU minutes are missed and stand in the pending list with four recorded attempts. The column
       bench (about 9 CPU minutes a corner) and ``read_cells`` (about 18 CPU s a run) are still over their
       own budgets of 6 minutes and 12 s.
   * - F3
     - The read window closed 0.33 ns after the latch resolved at fs_hot, and the reference select fell
       0.1 to 0.16 ns before the selected ``wl``.
     - The reference select gates copy the row gate and hang on ``wl_on``; the end of the window is an RC
       2.7 times longer, so the window closes 3.6 to 6.2 ns after ``sae`` over the five corners, after the
       late strobe (1.7 to 2.8 ns after ``sae`` in the review's runs), which is kept.
     - Row read_window_after_latch (project's own, at least 1 ns): 2.23 ns at ff_hot, the worst of five
       corners, from ``dout`` crossing vdd/2, which comes after the latch has resolved; the reference falls
       at most 0.004 ns before the cell (``t_reference_cut_first_ns``).

Review of the model and sequencer
---------------------------------

Writing the sequencer's bench around the model showed one fault of the sequencer, now fixed:

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure
   * - M1
     - A fast VPP edge during the boot's reads holds the column off, and the sequencer, which no longer
       watched ``ready`` once it read, kept reading and raised ``done`` over a void word.
     - The sequencer starts the boot again, with the full wait, whenever ``ready`` drops before ``done``.
     - Case ``ready_drop_in_reads`` of ``sequencer_tb`` (row sequencer_bench): 69 failed checks with the
       former RTL, none now. The column bench never drops ``ready`` during its reads.

Review of the drawn core, the model and the logic
-------------------------------------------------

A clean-clone run of the landing with three blocks drawn, the model and the sequencer was reviewed with
cases of its own and a 30-sample trip spread. Its findings and where they now stand:

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure
   * - D1
     - The design note put the sense amplifier's lower extracted offset sigma (3.43 against 5.08 mV at tt,
       30 samples) down to each drawn finger drawing its own mismatch, which the kit's area scaling
       contradicts.
     - The causes were separated with 100 samples at tt on four netlists, and the design note and the
       datasheet line were rewritten from that run.
     - ``make offset-causes`` (``doc/records/offset_causes.txt``): sigma 4.90 mV on the schematic, 4.08 mV
       with Magic's wiring capacitors added, 3.53 mV extracted with fingers merged, 3.14 mV extracted. The
       wiring and the extracted devices' junctions account for the drop; one draw per finger is not
       established.
   * - D2
     - LVS was said not to compare resistor bodies, so a margin leg drawn 10 % long would pass it and
       every trip row.
     - Rows normal_leg_drawn and margin_leg_drawn hold each leg of the drawn reference within 2 % of the
       schematic's value at tt (93.4 and 10.55 kOhm); a pending row starting with 'tool:' records what LVS
       leaves out.
     - Reference configuration at tt: 93.39 and 10.545 kOhm. A +10 % variant (segments 22.3 um), run once
       outside CI (``doc/records/margin_leg_plus10.txt``), misses margin_leg_drawn at 11.60 kOhm, meets
       margin_leg at every corner, and fails signoff 1.6c's LVS on the merged length (44.6 against
       40.5 um), so this signoff does compare a resistor's length. The margin-segment fault fails both
       margin rows of the reference.
   * - D3
     - No fault reran the model bench, and the only schematic fault, ``enable_hold_removed``, sat in the
       VPP switch, which is now drawn.
     - ``margin_leg_long`` sizes the margin leg 30 % long in schematic and layout and is judged on the new
       row model_margin_window (the model's own margin trip within 8 to 13 kOhm, five corners).
       ``dummy_access_on`` puts a dummy cell's access gate on vdd in ``dummy_bitline``, a schematic cell,
       and was judged on trip_normal; it is now judged on dummy_cell_leakage, whose bench takes under a
       second a corner. ``enable_hold_removed`` now makes its slip in the switch's schematic
       and drawn layout alike.
     - Runs of each patch on a copy at tt: the model's margin trip reads 13.76 kOhm; the trips read
       155.8 and 13.79 kOhm (the top of each bisection) at tt, ss_cold and fs_hot; the pulse row reads 2.97 uA at a
       held vdd of 0.7 V. All three are ``[[fault]]`` entries of ``signoff/otp_column.toml``
       and run in CI. In the clean-clone CI run of commit d066c78 the dummy-cell patch gives
       dummy_cell_leakage ratios of 1700 to 216,000.
   * - D4
     - With 30 samples the margin trip's mean minus 3 sigma was 7.89 kOhm at sf_cold, below 8.
     - The margin segments are 20.25 um instead of 19.1 um (leg 10.55 instead of 9.95 kOhm at tt).
     - ``make trip-spread`` (``doc/records/trip_spread.txt``), 30 samples: margin trip mean 9.44, sigma
       0.42 kOhm at sf_cold (mean minus 3 sigma 8.18) and mean 11.77, sigma 0.39 kOhm at fs_hot (mean plus
       3 sigma 12.95); normal trip 79.3 and 99.6 kOhm, sigma 5.8 and 5.4 kOhm.
   * - D5
     - The comment of ``input_pair_drain_crossed.patch`` said one quarter of the cross-quad was crossed.
     - It now says that the mirrored routine moves both second-row stubs, so each drain collects half of
       its current (two of four fingers) from the other input.
     - The patch's first lines; the fault still fails the sense amplifier's LVS in CI.

Review of the blank-margin range plan
-------------------------------------

The plan of the third read range was reviewed by hand and with small decks before it was built, and was
changed as each fix says. Figures are from ``signoff sim`` runs of the commit that adds the range, with the
seven drawn cells extracted and the five logic cells as schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure
   * - P1
     - A separate 350 kOhm rppd leg carries about 66 fF, so its RC of 21 to 25 ns is far from settled at the
       strobe, and the trip would land near 630 to 750 kOhm.
     - The range is a ratio of the bitline loads on the normal leg: six equal unit loads on each bitline,
       two of ``bl``'s on against all six of ``rbl``'s, drawn interdigitated in the reference
       (B I A B I B B I B A I B). The ratio is 3 rather than the plan's 3.5, because the latch's kickback
       into the unequal impedances moves the trip above the DC ratio's, 39 % at 3.5 on the schematic ("Design notes", section
       "Blank-margin range").
     - Row trip_blank_margin (250 to 600 kOhm): 327.1 (tt), 380.2 (ss_cold), 274.1 (ff_hot), 300.7
       (sf_cold) and 352.6 kOhm (fs_hot). The reference's own row blank_load_ratio: 2.9997, 3.000 and 2.967
       at tt, ss_cold and ff_hot. Row model_blank_margin_trip: 0.66, 1.76, 0.47, 1.70 and 1.28 %
       (clean-clone CI run of commit d066c78).
   * - P2
     - The bitline is about 100 fF, so a load of 20 to 38 kOhm settles in 1.9 to 3.7 ns, and an 8 ns strobe
       reads a 1 uA blank at -7.7 mV instead of its settled -60 mV at fs_hot.
     - In this range a second cmim joins the read timer's strobe delay, its bottom plate switched to vss, so
       ``sae`` comes 18 to 27.5 ns after ``rd``. The sequencer's third pass holds ``rd`` for 80 ns and samples
       ``dout`` 70 ns after it rises, one read every 200 ns.
     - Rows misread_blank_margin (30 samples at fs_hot and sf_cold, 1.08 V: 0 misreads in 60 runs) and
       access_time_blank_margin (at most 40 ns: 19.1 to 29.4 ns over the five corners).
   * - P3
     - The range had no CPU estimate, and strong-cell reads inside ``read_cells`` alone would have added
       about 46 CPU minutes.
     - The strong cell is read in a deck of its own, nominally at every corner, and the mismatch bench has two
       reads at the two worst corners. The read and column benches run at the steps and tolerances that
       every one of their runs was shown to pass, and the trip and model bisections at reltol 1e-3 ("Design
       notes", section "Logic and benches").
     - Row strong_cell_reads (a 1 kOhm cell in this range, then a blank in the normal range): 2 of 2 at
       every corner. The whole clean-clone ``.ci/run`` of commit d066c78 took 162.4 CPU minutes, within
       the cap of 190 (``doc/records/ci_time.txt``).
   * - P4
     - A leaky cell in the column bench's patterns would change the locked read rows' test case.
     - The two patterns stay; the column bench reads a third pass and checks its 32 leaky flags, all
       expected 0. The 200 kOhm case is in the mismatch bench.
     - Row leaky_correct: 32 of 32 at every corner; read_tt and read_corners still read 96 bits.
   * - P5
     - A third replica would have left ``rbl`` with 17 access drains against 16 on ``bl``.
     - Void: the range adds no replica, and ``bl``'s four idle unit loads give both bitlines the same six
       unit drains.
     - The reference's LVS; extracted wiring of the reference's bitlines 10.26 fF (``bl``) and 10.49 fF
       (``rbl``).

Review of the drawn VPP path and cells
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by, and figure
   * - V1
     - A word line that never fell printed exactly the 100 ns limit for row 1, and a slow release under
       mismatch was hidden.
     - A missing fall counts as 1 us; the row also runs on the 30 samples at ss_cold and 1.08 V that the
       misread rows simulate.
     - Rows word_line_release (70.8 ns at ss_cold, the worst of five corners) and word_line_release_mismatch
       (78.8 ns, sample 18, the slowest of 30), clean-clone CI run of commit d066c78. Sample 13 at ss_cold
       and 1.0 V, rerun once outside CI with row 1 then deselected at 100 ns, printed 900 ns
       (``doc/records/word_line_release_low_supply.txt``). The bench now deselects row 1 at 78 ns, and in
       that CI run 29 of the 30 samples at ss_cold and 1.0 V print 922 ns, with no misread.
   * - V2
     - The cell's own row, at a 30 kOhm fuse, passed with either device drawn at half its width.
     - A row at a 1 kOhm fuse with ``wlb`` at 2.04 V, its level at sense time in the column at ss_cold, with a
       limit of 3.8 kOhm.
     - Row strong_cell_path of the bitcell's configuration: 2.87, 3.14 and 3.29 kOhm at tt, ss_cold and
       ff_hot. Half-width variants, run once outside CI on the schematic: 4.15 kOhm or more (access) and
       5.41 kOhm or more (blocking) at every corner (``doc/records/bitcell_half_width.txt``).
   * - V3
     - The pulse figures of the documents were not made by the landing that they describe.
     - The pulse and program-ramp plots and their captions, and row L1 above, come from the clean-clone CI
       run that the README names.
     - ``make plots`` on that run's output; the captions name the run.
   * - V4
     - Toggling ``en`` in program mode with VPP at 3.3 V pulls ``trig_b`` down, and no bench covered it.
     - A bench of its own (``enable_toggle``) toggles ``en`` twice with VPP at 3.3 V and ``pgm`` high, and a row
       holds the clamp's gate at most 0.3 V, where the clamp draws 4.5 uA at ff_hot.
     - Row clamp_off_enable_toggle: 0.012, 0.0005, 0.135, 0.001 and 0.064 V at tt, ss_cold, ff_hot, sf_cold
       and fs_hot; ``trig_b`` dips by at most 0.98 V (ff_hot).
   * - V5
     - No document said that the sequencer's ``rst_n`` must stay low until vdd is in range, and ``ready``
       does not show the supply level.
     - The datasheet states the rule in section "Operating modes".
     - The datasheet alone; no bench covers it.
