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
     - Bench ``read_cells`` (rows misread_margin), margin-range differential +68.8 / -68.9 mV (5 kOhm / 30 kOhm); bench ``trip`` prints the
       cell current from 1 to 40 kOhm: 208.8, 194.7, 142.0, 91.1, 66.3, 52.0, 36.3 and 27.9 uA, monotonic
       (``cell_current_monotonic`` = 1, also at the other four corners).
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
       is charged, and the sequencer reads 4 us after ``ready``.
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
     - Holds for the plan. Not built yet: the three blocks are not drawn. Each has a row on the pending
       list saying that misread_normal, misread_margin, bl_diff_mean, the goal bl_diff_5sigma_mv and
       access_time stay judged on the schematic until the block has its own analog configuration and
       ``read_cells`` simulates its extracted netlist.
