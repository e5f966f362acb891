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
     - Bench ``pulse`` at VDD 0, 0.33 and 0.7 V (row pulse_cell_current): 0.030, 0.029 and 0.079 uA;
       peak ``en_hv`` 0.155, 0.155 and 0.121 V; peak vpp_col 0.047, 0.047 and 0.040 V.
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
       and is judged on trip_normal. ``enable_hold_removed`` now makes its slip in the switch's schematic
       and drawn layout alike.
     - Runs of each patch on a copy at tt: the model's margin trip reads 13.76 kOhm; the trips read
       155.8 and 13.79 kOhm (the top of each bisection) at tt, ss_cold and fs_hot; the pulse row reads 2.97 uA at a
       held vdd of 0.7 V. All three are ``[[fault]]`` entries of ``signoff/otp_column.toml``
       and run in CI.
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
