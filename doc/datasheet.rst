OTP column datasheet
====================

bisense-otp-reader is the read and program path of a 16-bit anti-fuse OTP column on IHP SG13G2. At
power-up an optical-link transceiver loads its laser-driver and equalizer trim from it. Each fuse sits on
top of an sg13_hv blocking transistor and an sg13_lv access transistor, and the 16 cells share one
bitline. A read compares the cell current with a replica of the same path in which an rppd leg stands in
for the fuse, so the trip point is a resistance set by the leg. The ``margin`` pin selects the normal range
(a leg of about 95 kOhm, for boot loading) or the margin range (about 10 kOhm), in which a weakly
programmed bit reads as blank before it fails in the field. The ``blank_margin`` pin selects a third
range that trips near 350 kOhm, in which a blank cell that an ESD event or a program disturb has partly
broken down reads as programmed while it still reads 0 in the normal range. A gate-driven VPP clamp with an RC trigger
of about 1 us, after Circuit D of "ESD Avoiding Circuits for Solving OTP Memory Falsely Programmed
Issues" (Section III), also shuts the VPP switch and the access gates, so a fast edge on VPP never
reaches the cells while a program ramp of 20 us or more passes.

The circuits are ngspice subcircuits. All twelve leaf cells are drawn and simulated as extracted layouts
(capacitance only): the sense amplifier, precharge, reference, VPP clamp, VPP switch, word-line shifter,
cell, row gate, reference select, read timer, wlb boost and dummy bitline. The only estimates left in the
column's benches are the wire loads of the top-level wiring between cells.
The anti-fuse is a bench model, a resistor for a programmed cell (1 to 5 kOhm when well programmed, up to
30 kOhm when weak) and a leakage of up to 1 uA for a blank one.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     -
     - 1.08 to 1.32 V, -40 to 105 C
   * - vpp
     - pad
     -
     - tied to vdd for reads, 3.3 V for programming
   * - en
     - in
     - vdd
     - column enabled (VPP switch on)
   * - ready
     - out
     - vdd
     - low while the trigger holds the column off
   * - row0 to row15
     - in
     - vdd
     - one-hot row select
   * - rd
     - in
     - vdd
     - read strobe, a rising edge starts a read
   * - margin
     - in
     - vdd
     - 1 selects the margin range
   * - blank_margin
     - in
     - vdd
     - 1 selects the blank-margin range, whatever ``margin`` is
   * - pgm, prog
     - in
     - vdd
     - program mode, and the program pulse (access gate on, bitline grounded)
   * - dout
     - out
     - vdd
     - latched read data, 1 = programmed
   * - wlp0 to wlp15, fa0 to fa15
     - analog
     -
     - fuse terminals (top and bottom of each anti-fuse)

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 38

   * - Mode
     - Inputs
     - vpp
     - Column
   * - Read, normal range
     - ``en`` high, ``pgm`` low, ``margin`` low, one row high, then a rising edge on ``rd``
     - tied to vdd
     - trips between a 30 kOhm cell and a blank (60 to 150 kOhm); ``wlb`` is boosted to about 1.8 vdd
       for the read; ``dout`` holds the result until the next read
   * - Read, margin range
     - as above with ``margin`` high
     - tied to vdd
     - trips near 10 kOhm (8 to 13 kOhm), so a 5 kOhm cell reads 1 and a 30 kOhm cell reads 0
   * - Read, blank-margin range
     - as above with ``blank_margin`` high
     - tied to vdd
     - trips near 350 kOhm (250 to 600 kOhm), so a 1 uA blank reads 0 and a 200 kOhm cell reads 1; the
       strobe comes about 22 ns after ``rd``
   * - Program
     - ``en``, ``pgm`` and one row high; ``prog`` high for the program pulse
     - 3.3 V, reached by a ramp of 20 us or more
     - the selected ``wlp`` is at VPP; ``prog`` turns the selected access gate on and grounds the
       bitline through the program driver; ``rd`` is ignored
   * - Idle
     - ``en`` high, ``rd`` low
     - tied to vdd
     - bitlines grounded by the precharge, access gates off, ``wlb`` at vdd
   * - Unpowered, or a fast edge on vpp
     - any
     - any
     - the trigger holds ``vpp_col`` off, forces every access gate off and pulls ``ready`` low for about
       a microsecond

Reads need VPP tied to VDD. Nothing in the column blocks a read while VPP is at 3.3 V, and such a read
overstresses the cells. The selected ``wlp`` then sits at 3.3 V rather than at vdd, the boost lifts
``wlb`` to about 2.5 V at ff_hot, and the node between the blocking and access devices follows ``wlb`` to
about 1.9 V, across an lv access device of the 1.2 V core. These figures come
from a schematic run of the first cut ("Design review of the column plan", section "Review of the first
cut") and were not rerun for this datasheet. The chip must therefore never raise ``rd`` unless VPP is at
VDD.

With VPP tied to VDD, a fast power-up looks like an ESD edge to the RC trigger, so the clamp conducts
across the supply until the trigger has charged, and ``ready`` stays low meanwhile. The supply must deliver
this current at power-up, and the sequencer waits for ``ready`` and then at least 4 us before its first
read. ``ready`` does not show the supply level, and on a slow supply ramp it rises while vdd is still far
below 1.08 V. The sequencer's ``rst_n`` must therefore be held low until vdd is within 1.08 to 1.32 V,
because a read below that range can misread. The ``power_up`` bench (``make power-up``, one column idle,
supplies ramped together from zero in 100 ns, seven drawn cells extracted; run outside CI, record in
``doc/records/power_up.txt``) gives:

.. list-table:: Power-up current with VPP tied to VDD, 100 ns ramp
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Peak (mA)
     - Above 1 mA (us)
     - ``ready`` rises (us)
   * - tt
     - 9.32
     - 0.80
     - 0.79
   * - ss_cold
     - 4.31
     - 1.23
     - 1.24
   * - ff_hot
     - 14.22
     - 0.68
     - 0.64
   * - sf_cold
     - 5.29
     - 0.95
     - 0.96
   * - fs_hot
     - 6.37
     - 0.78
     - 0.76

Read timing
-----------

A read is self-timed from the rising edge of ``rd``. The read timer boosts ``wlb``, releases the precharge,
turns on the selected access gate and the reference, and raises ``sae`` after a delay of about 8 ns. Once
the latch has resolved, the access gates fall, whatever the width of ``rd``. In the clean-clone CI run
the read current stopped 10.5 to 17.3 ns after ``rd`` rose, over the five corners. ``rd`` low resets the
latch and restores the precharge, while ``dout`` holds its value. The diagram gives the sequencer's timing
with the targets of "OTP column architecture" (sections "Read path", "Logic and model" and "Budgets"):

.. code-block:: text

   t (ns)       -20            0     8    14   cut          40          80        100
                 :             :     :     :    :            :           :         :
   row i     ____/-------------------------------------------------------\_______________
   rd        __________________/-----------------------------\_____________________/-----
   wlb       ___________________/============================\___________________________
   wl i      ___________________/---------------\________________________________________
   sae       ________________________/-----------------------\___________________________
   dout      == previous data =============X== new data, held until the next read =======

   -20   the row is set 20 ns before rd rises
   0     rd rises: wlb is boosted, the precharge releases, wl i and the reference turn on
   8     sae rises about 8 ns after rd
   14    dout is valid at most 14 ns after rd
   cut   wl i and the reference select fall once the latch has resolved, which cuts the read current
   40    rd falls: the latch resets, wlb returns to vdd and the precharge is restored
   80    the next row is set
   100   the next read, one every 100 ns

The sequencer holds ``rd`` high for 40 ns, samples ``dout`` 40 ns after ``rd`` rises, and holds the row
until after ``rd`` falls. In the clean-clone CI run of commit d066c78 (seven drawn cells extracted,
``read_cells`` bench) ``rd`` to ``dout`` took 8.2 to 13.2 ns over the five corners. The read window
closed 2.3 to 4.2 ns after ``dout`` had switched, and a deselected ``wlp`` fell within 70.8 ns (ss_cold),
29 ns inside the 100 ns read period.

Under mismatch, in 30 fixed-seed samples at ss_cold and 1.08 V (row word_line_release_mismatch), the
slowest deselected ``wlp`` fell in 78.8 ns (sample 18). At 1.0 V, below the specified supply, the
shifter's keeper at ss_cold takes longer than a read period: in the same CI run 29 of the 30 samples still
held row 1's ``wlp`` above vdd/2 when the bench ended, 100 ns after its deselect, and the other one fell in
109.4 ns. A rerun of samples 1 to 13 outside CI gave 97.7 to 113.6 ns for row 0
(``doc/records/word_line_release_low_supply.txt``). None of these reads misread.

.. figure:: images/read_ss_cold.png
   :width: 100%

   Four reads of the ``read_cells`` bench at ss_cold (30 kOhm and blank in the normal range, then 5 kOhm
   and 30 kOhm in the margin range). The bench reads every 36 ns with ``rd`` high for 22 ns and each row
   set 8 ns ahead, faster than the sequencer, and stops once both deselected word lines are down. Drawn by
   ``doc/plots.py`` from a rerun of the own deck of the clean-clone CI run of commit d066c78, seven drawn
   cells extracted.

Blank-margin range
------------------

A blank cell that an ESD event or a program disturb has partly broken down still reads 0 in the normal
range until it falls below about 95 kOhm, and it can drift there in the field. The blank-margin range
(``blank_margin`` high) trips near 350 kOhm, so such a cell reads 1 there long before, and the sequencer
flags it in ``leaky_bits``. The range selects the normal leg and changes only the bitline loads: six equal
unit NMOS loads sit on each bitline, two of ``bl``'s are on against all six of ``rbl``'s, and the main load
pair is off. The decision falls where V(bl) = V(rbl), where both arrays sit at the same voltage, so the
ratio is that of the unit counts and the trip follows the rppd leg over corners. The ratio is 3 rather than
3.5, because at the strobe the latch lifts both bitlines by about 0.1 V and ``rbl``, at a third of
``bl``'s impedance, recovers first, which moves the trip above the DC ratio's (39 % at a ratio of 3.5 on the
schematic, about 12 % at a ratio of 3 with the cells extracted, 327 against about 292 kOhm at tt).

The ``bl`` load is about 21 kOhm at tt on about 100 fF, so the read timer switches in a second strobe
capacitor in this range, and ``sae`` comes 18 to 27.5 ns after ``rd`` rather than about 8.6 ns. The
sequencer's third pass holds ``rd`` high for 80 ns and samples ``dout`` 70 ns after ``rd`` rises, one read
every 200 ns.

.. list-table:: rd to sae (ns), clean-clone CI run of commit d066c78: normal range from read_cells, margin range from the model bench's transistor bisection, blank-margin range from read_blank_margin
   :header-rows: 1
   :widths: 22 15 15 16 16 16

   * - Range
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - normal
     - 8.55
     - 11.21
     - 6.98
     - 9.41
     - 8.22
   * - margin
     - 8.59
     - 11.26
     - 6.98
     - 9.49
     - 8.26
   * - blank-margin
     - 21.89
     - 27.40
     - 17.96
     - 23.83
     - 20.74

.. list-table:: Blank-margin rows, clean-clone CI run of commit d066c78, seven drawn cells extracted
   :header-rows: 1
   :widths: 34 14 10 10 10 11 11

   * - Row (project's own)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - trip_blank_margin (kOhm)
     - 250 to 600
     - 327.1
     - 380.2
     - 274.1
     - 300.7
     - 352.6
   * - access_time_blank_margin (ns)
     - at most 40
     - 23.2
     - 29.4
     - 19.1
     - 25.4
     - 22.6
   * - strong_cell_reads (1 kOhm cell, then a normal-range blank)
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - leaky_correct, column bench (flags)
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - model_blank_margin_trip (%)
     - at most 10
     - 0.66
     - 1.76
     - 0.47
     - 1.70
     - 1.28

The mismatch row misread_blank_margin reads a 200 kOhm cell and then a 1 uA blank, 30 fixed-seed samples at
fs_hot and sf_cold and 1.08 V, the worst corners of the blank and of the cell. None of the 60 runs misread.
The differential ``V(bl) - V(rbl)`` 0.5 ns before ``sae`` was:

.. list-table:: Differentials of misread_blank_margin (mV), same run
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 200 kOhm, mean
     - 200 kOhm, least
     - Blank, mean
     - Blank, nearest zero
   * - fs_hot
     - +52.3
     - +50.8
     - -67.6
     - -66.6
   * - sf_cold
     - +17.1
     - +16.1
     - -50.5
     - -49.8

The 200 kOhm cell's differential at sf_cold lies under the +25 mV of "OTP column architecture" (section
"Blank-margin range"). The latch's kickback shifts this range's decision by 9.0 to 10.5 mV toward 1 (the
model bench's blank-margin offsets at the five corners), so at sf_cold the least 200 kOhm cell is read with
about 26 mV to spare and the blank nearest zero with about 40 mV.

Results
-------

The corners of every row below are these:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors (kit corner)
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs, wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs, bcs
   * - sf_cold
     - sf
     - 1.08 V
     - -40 C
     - bcs, wcs
   * - fs_hot
     - fs
     - 1.08 V
     - 105 C
     - wcs, bcs

Every figure of the next table comes from the clean-clone CI run of commit 9091cb1, simulated with the seven
drawn cells extracted and the five small logic cells as schematics. Mismatch rows give the worst of 30
fixed-seed samples a corner. Rows marked "own" are the project's, and stretch rows gate nothing. The
clean-clone CI run of commit aa55aaf, which adds the blank-margin range, gives every figure of the table
within 1 %, apart from bl_diff_sigma (0.26 against 0.24 mV), which puts the goal at 30.86 mV (30.98 mV);
the access times there are up to 0.08 ns longer and the read current is 27.37 uA. The clean-clone CI run of
commit d066c78, whose ``read_cells`` bench reads every 36 ns at a 0.2 ns step, shortens the read window by
up to 2.8 % (2.27 ns at ff_hot, 2.40 ns at fs_hot), lengthens word_line_release by up to 1.4 % (70.8 ns at
ss_cold, 59.5 ns at fs_hot) and gives the goal 30.88 mV; its other figures of the table agree with those of
aa55aaf within 1 %.

With every leaf cell drawn, the clean-clone CI run of commit 2e357a4 met every row of the table at every
corner it names. Against the run of d066c78, which had the row gate, reference select, read timer, boost and
dummy bitline as schematics, these figures moved by more than 5 %:

.. list-table:: Figures that moved by more than 5 % once every leaf cell was drawn
   :header-rows: 1
   :widths: 30 14 14 42

   * - Row, corner
     - d066c78
     - 2e357a4
     - Why
   * - trip_normal, tt / sf_cold / fs_hot (kOhm)
     - 88.8 / 77.3 / 100.6
     - 95.7 / 82.7 / 107.3
     - The drawn dummy bitline gives ``rbl`` the drawn cells' drains, so ``bl`` and ``rbl`` carry equal
       capacitance again; 95.7 kOhm at tt is what the trip gave before the cells were drawn.
   * - trip_blank_margin, ss_cold / ff_hot (kOhm)
     - 380.2 / 274.1
     - 406.0 / 300.7
     - Both trips lie outside the bench's two probes at 315 and 385 kOhm, where its three bisection steps
       leave a grid about 10 % apart, and each moved by one step. The model bench's own bisection of the
       transistors gives 389.9 and 288.5 kOhm, and the model agrees with it within 1.1 %.
   * - read_window_after_latch, ss_cold / ff_hot / sf_cold / fs_hot (ns)
     - 4.16 / 2.27 / 3.36 / 2.40
     - 4.41 / 2.40 / 3.61 / 2.60
     - The drawn timer's end-of-window delay is 0.14 to 0.27 ns longer (its own bench), mostly the wiring
       of ``end``, and the window grows with it.

The access times grew by 3.7 to 4.6 % (13.85 ns at ss_cold), with the strobe about 6 % later from the
drawn timer. Every other figure of the column moved by less than 5 %; the word-line release and the
program, pulse and current rows not at all within their printed digits. ``t_reference_cut_first_ns``, the
time by which the reference select's fall leads the selected word line's, is between -0.18 and +0.06 ps
at the five corners, within the simulator's resolution of either edge.

.. list-table:: Column rows, clean-clone CI run, seven drawn cells extracted
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - read_tt, read_corners: bits correct, column bench with its sequencer, two patterns, both ranges
     - at least 96
     - 96
     - 96
     - 96
     - 96
     - 96
   * - misread_normal, 1.08 V, 30 samples (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - misread_margin, 1.08 V, 30 samples (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - misread_low_supply, stretch, 1.0 V, 30 samples (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bl_diff_mean, normal range, 1.08 V, 30 samples (mV)
     - above 0
     -
     - 32.20
     -
     -
     -
   * - bl_diff_sigma, stretch (mV)
     - none
     -
     - 0.24
     -
     -
     -
   * - goal bl_diff_5sigma_mv, mean minus 5 sigma (mV)
     - above 0
     -
     - 30.98
     -
     -
     -
   * - access_time, ``rd`` to ``dout`` (ns)
     - at most 20
     - 10.02
     - 13.24
     - 8.20
     - 11.14
     - 10.15
   * - trip_margin (kOhm)
     - 8 to 13
     - 10.59
     - 11.51
     - 9.58
     - 9.35
     - 11.86
   * - trip_margin_narrow, stretch (kOhm)
     - 9 to 11
     - 10.59
     - 11.51 missed
     - 9.58
     - 9.35
     - 11.86 missed
   * - trip_normal (kOhm)
     - 60 to 150
     - 88.8
     - 98.1
     - 82.7
     - 77.3
     - 100.6
   * - pulse_cell_current, largest of vdd held at 0, 0.33 and 0.7 V (uA)
     - below 1
     - 0.112
     - 0.089
     - 0.084
     - 0.105
     - 0.099
   * - program_drop at 4 mA (mV)
     - below 150
     - 68.4
     - 77.8
     - 67.4
     - 54.0
     - 88.0
   * - program_switch_current (uA), about 0.1 uA of it the bench's node shunts
     - at most 500
     - 0.137
     - 0.159
     - 0.179
     - 0.138
     - 0.150
   * - read_current, one normal-range read every 100 ns (uA)
     - at most 80
     - 27.5
     - not run
     - not run
     - not run
     - not run
   * - read_window_after_latch, own (ns)
     - at least 1
     - 2.97
     - 4.15
     - 2.32
     - 3.35
     - 2.47
   * - word_line_release, own (ns)
     - at most 100
     - 39.3
     - 70.2
     - 32.3
     - 47.2
     - 58.7
   * - cell_current_monotonic, own (1 = falls at every step from 1 to 40 kOhm)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - model_margin_window, own: the model's margin trip (kOhm)
     - 8 to 13
     - 10.58
     - 11.59
     - 9.65
     - 9.46
     - 11.77

Drawing the cells moved two figures by more than 5 % against the run with three blocks drawn:
word_line_release at ss_cold went from 95.6 to 70.2 ns, because the schematic's pre-layout estimate of
the shifter's hv devices was pessimistic, and trip_normal at tt from 95.7 to 88.8 kOhm, because the drawn
cells put less capacitance on ``bl`` than the schematic dummy cells put on ``rbl`` ("Design notes",
section "Drawn blocks"). The margin trip moved by the 6 % of the longer margin leg.

The project's row dummy_cell_leakage holds the idle leakage of a dummy cell on ``rbl`` within 10 % of a
bitcell's on ``bl``, both bitlines at 0.2 V, so that the two bitlines carry the same drains. It runs at tt,
ff_hot and fs_hot, since at -40 C both leak less than the 1 TOhm shunts on every node. The clean-clone CI
run of commit d066c78, with the bitcell extracted and the dummy cells as schematics, gave ratios of
1.0003, 1.00001 and 1.00001 there, with a bitcell leaking 0.020, 2.79 and 1.34 nA. With the dummy bitline
drawn, the run of commit 2e357a4 gives 1.0001, 1.0000 and 1.0000.

Program path
~~~~~~~~~~~~

In program mode P4 carries the 4 mA load and the cells. Its channel is 21.99 Ohm at fs_hot, the corner
where the hv PMOS is weakest, both in the column's program bench and on the drawn switch's own bench
(row p4_resistance, at most 30 Ohm). Extraction gives capacitance only, so the resistance of the drawn
metal and vias from the ``vpp`` pin through P4 to the ``vpp_col`` pin was worked out by hand from the
layout, with the largest sheet and via resistances of the kit's process specification raised by 27 to
30 % for 105 C. The two Metal3 buses along P4 (6.8 and 4.9 um wide) and the 35 finger straps, each with
24 Via1, 11 Via2 and 29 contacts, solved as a ladder, add about 1.3 Ohm at fs_hot (0.75 Ohm typical).
P4 plus wiring is then about 23.3 Ohm against the 30 Ohm budget of "OTP column architecture" (section
"Budgets"), and program_drop would read about 93 mV instead of the simulated 88 mV, against 150 mV. At
4 mA the buses run at 0.59 and 0.82 mA/um, 29 % and 41 % of the kit's allowed density at 105 C, and each
finger stripe carries at most 0.23 mA on a Metal2 strap rated for 0.8 mA.

Trip spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trip rows are nominal. Their spread over mismatch is recorded by ``make trip-spread`` (30 fixed-seed
samples at sf_cold and fs_hot, the corners where the margin trip sits nearest each end of its window;
``doc/records/trip_spread.txt``), with the seven drawn cells extracted:

.. list-table:: Trips under mismatch (kOhm), make trip-spread
   :header-rows: 1
   :widths: 14 12 12 12 12 12 26

   * - Trip
     - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
     - Mean minus / plus 3 sigma
   * - margin
     - sf_cold
     - 9.44
     - 0.42
     - 8.59
     - 10.33
     - 8.18 / 10.70
   * - margin
     - fs_hot
     - 11.77
     - 0.39
     - 11.17
     - 12.60
     - 10.59 / 12.95
   * - normal
     - sf_cold
     - 79.3
     - 5.79
     - 67.6
     - 93.3
     - 61.9 / 96.7
   * - normal
     - fs_hot
     - 99.6
     - 5.44
     - 88.8
     - 113.2
     - 83.3 / 116.0

Both margin-trip bands lie inside 8 to 13 kOhm, 0.18 kOhm clear of the lower end at sf_cold and 0.05 kOhm
clear of the upper end at fs_hot; 30 samples give each sigma a standard error of about 13 %.

The four cells drawn with the VPP path and the array have rows of their own, each run on its extracted
netlist in its own configuration (clean-clone CI run of commit 9091cb1):

.. list-table:: Rows of the VPP path and cell, extracted
   :header-rows: 1
   :widths: 14 30 12 11 11 11 11

   * - Cell
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - own corner
   * - vpp_clamp
     - trigger_time_constant (us)
     - 0.8 to 1.3
     - 1.027
     - 1.224
     - 0.852
     -
   * - vpp_switch
     - p4_resistance at 4 mA (Ohm)
     - at most 30
     - 17.11
     - 19.44
     - 16.84
     - 21.99 (fs_hot)
   * - wl_shifter
     - deselect_time, read mode (ns)
     - at most 95
     - 38.4
     - 68.6
     - 31.9
     - 46.3 (sf_cold)
   * - bitcell
     - cell_path at 30 kOhm, ``wlb`` boosted (kOhm)
     - at most 5
     - 1.43
     - 1.45
     - 1.55
     -
   * - reference
     - normal_leg_drawn / margin_leg_drawn, at tt (kOhm)
     - 91.5 to 95.3 / 10.33 to 10.76
     - 93.39 / 10.55
     -
     -
     -

The five cells drawn last have rows of their own in the same way, each on its extracted netlist in its own
configuration at tt, ss_cold and ff_hot (clean-clone CI run of commit 2e357a4). The row gate and the
reference select drive one access gate each, with ``wl_on`` driven by a w=2u inverter and loaded with the
column's other gate inputs and an estimated 15 fF of wire. The timer's outputs carry the input gates of the
cells they drive in the column; the boost drives 18 blocking gates. The dummy bitline is compared with 14
drawn bitcells on the same ramp.

.. list-table:: Rows of the logic cells, boost and dummy bitline, extracted
   :header-rows: 1
   :widths: 16 36 12 12 12 12

   * - Cell
     - Row or figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - row_gate
     - wl_rise / wl_fall, ``wl_on`` to ``wl`` (ps)
     - at most 200
     - 94.8 / 107.0
     - 170.7 / 169.8
     - 58.0 / 77.9
   * - reference_select
     - range_decode, all four settings of the range pins (cases)
     - at least 4
     - 4
     - 4
     - 4
   * -
     - select_rise / select_fall, ``wl_on`` to the select (ps)
     - at most 200
     - 97.6 / 107.3
     - 177.1 / 170.6
     - 58.7 / 78.1
   * - read_timer
     - rd_to_sae, normal range (ns)
     - 6 to 12
     - 9.05
     - 11.89
     - 7.39
   * -
     - ``rd`` to ``sae``, margin range (ns), printed
     -
     - 9.05
     - 11.89
     - 7.39
   * -
     - ``rd`` to ``sae``, blank-margin range (ns), printed
     -
     - 22.24
     - 28.02
     - 18.26
   * -
     - ``sae`` to the end of the read window (ns), printed
     -
     - 4.50
     - 6.25
     - 3.64
   * - wlb_boost
     - wlb_boost_ratio, ``wlb`` over vdd 8 ns after ``boost``
     - at least 1.8
     - 1.865
     - 1.880
     - 1.846
   * -
     - ``wlb`` at that time (V), printed
     -
     - 2.238
     - 2.031
     - 2.437
   * - dummy_bitline
     - rbl_load_ratio, ``rbl`` on the dummies over ``bl`` on 14 cells
     - 0.95 to 1.05
     - 0.9991
     - 0.9991
     - 0.9999

The normal-range strobe comes about 6 % later from the drawn timer than from its schematic inside the
column (8.55 / 11.21 / 6.98 ns), mostly from the wiring on the delay node and on the first inverter after
it ("Design notes", section "Strobe later once the read timer was drawn"). The drawn boost lifts ``wlb``
about 10 mV less than its schematic on the same bench.

Real-number model and sequencer
-------------------------------

The model (``model/otp_column_model.sv``) takes the drive, path and load of each range from the cell path
with its word-line shifter, the reference current from the reference alone and the latch offset from an
input sweep of the sense amplifier, all simulated by the model bench at the corner being judged, with the
seven drawn cells extracted. It finds its trips by bisection on the fuse resistance. The
transistors' margin trip comes from a bisection on the whole column in the same bench.

.. list-table:: Model bench, clean-clone CI run of commit 9091cb1, seven drawn cells extracted
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Model margin trip (kOhm)
     - Transistors' margin trip (kOhm)
     - model_margin_trip, at most 10 (%)
     - Model normal trip (kOhm)
     - Transistors' normal trip, trip bench (kOhm)
   * - tt
     - 10.581
     - 10.522
     - 0.56
     - 94.54
     - 88.8
   * - ss_cold
     - 11.591
     - 11.486
     - 0.92
     - 104.20
     - 98.1
   * - ff_hot
     - 9.654
     - 9.640
     - 0.15
     - 86.08
     - 82.7
   * - sf_cold
     - 9.456
     - 9.320
     - 1.46
     - 84.58
     - 77.3
   * - fs_hot
     - 11.774
     - 11.826
     - 0.44
     - 105.28
     - 100.6

The model's normal trip follows the DC levels and stays near the leg, while the transistors' moved about
7 % lower once the cells were drawn (section "Results"); the normal trip is not a row of the model.

The sequencer is judged once, by its own benches and flow:

.. list-table:: Sequencer rows, clean-clone CI run of commit d066c78
   :header-rows: 1
   :widths: 40 16 14 30

   * - Row
     - Limit
     - Figure
     - Source
   * - sequencer_bench, failed checks of 39,295
     - 0
     - 0
     - RTL around the model at tt, Icarus
   * - sequencer_reset, unknown output bits of 138
     - 0
     - 0
     - RTL, Icarus
   * - sequencer_route, violations after detailed routing
     - 0
     - 0
     - stock OpenROAD flow, 573 cells, core 21,029 um2
   * - sequencer_setup, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 5.29 (slow; the falling-edge sample of the third pass)
     - stock OpenROAD flow
   * - sequencer_hold, slow and fast Liberty, 5 % derate (ns)
     - at least 0
     - 0.0998 (fast)
     - stock OpenROAD flow

The sequencer waits for ``ready`` and then 200 clocks (4 us at 50 MHz), reads rows 0 to 15 in the normal
range, again in the margin range and a third time in the blank-margin range, and raises ``done``. ``data``
is the normal-range word, ``weak_bits`` flags every bit whose margin read differs and ``leaky_bits`` every
bit whose blank-margin read differs. If ``ready`` drops before ``done``, the boot starts again with the
full wait. The normal and margin passes take 1.6 us each (a read every 100 ns) and the blank-margin pass
3.2 us, so the third pass adds 3.2 us to a boot.

.. list-table:: One read of the blank-margin pass (200 ns, ten clocks at 50 MHz)
   :header-rows: 1
   :widths: 18 24 58

   * - Time (ns)
     - Clock edge
     - Action
   * - 0
     - rising
     - the row is set, 20 ns before ``rd``
   * - 20
     - rising
     - ``rd`` rises
   * - 90
     - falling
     - ``dout`` is sampled, 70 ns after ``rd`` rose
   * - 100
     - rising
     - ``rd`` falls after 80 ns, and the leaky bit is written
   * - 120
     - rising
     - the row is cleared

``blank_margin`` rises and ``margin`` falls at the end of the margin pass, 40 ns before the first
blank-margin ``rd``, and ``margin`` stays low through the third pass. The sample on the falling edge is the
one path of the sequencer with half a clock period; the stock flow times it at both corners.

The drawn blocks also have configurations of their own, each with DRC (no violation), LVS (a match) and
rows on the extracted block alone. The precharge adds ss_hot (ss, 1.08 V, 105 C, resistors and capacitors
wcs), a crossing where it once failed.

.. list-table:: Drawn blocks' own rows, clean-clone CI run of commit 9091cb1, extracted
   :header-rows: 1
   :widths: 14 32 12 10 10 10 12

   * - Block
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - sense_amp
     - sense_offset_3sigma, 30 samples (mV)
     - at most 20
     - 10.37
     - 8.91
     - 12.32
     -
   * - sense_amp
     - sense_offset_mean, 30 samples (mV)
     - -5 to 5
     - -0.08
     - -0.17
     - 0.09
     -
   * - precharge
     - release_residue (mV)
     - at most 5
     - 1.72
     - 1.46
     - 2.67
     - 4.54
   * - precharge
     - release_imbalance (mV)
     - at most 1
     - 0.011
     - 0.011
     - 0.015
     - 0.030
   * - precharge
     - program_hold (mV)
     - at most 50
     - 16.0
     - 18.9
     - 16.8
     - 23.6
   * - reference
     - normal_leg_match (%)
     - -3 to 3
     - below 0.001
     - below 0.001
     - below 0.001
     -
   * - reference
     - margin_leg_match (%)
     - -3 to 3
     - below 0.001
     - below 0.001
     - below 0.001
     -
   * - reference
     - margin_leg, project's own (kOhm)
     - 8 to 13
     - 10.55
     - 11.48
     - 9.64
     -
   * - reference
     - normal_leg, project's own (kOhm)
     - 60 to 150
     - 93.4
     - 101.7
     - 85.4
     -

.. figure:: images/trips.png
   :width: 100%

   Trip points against corner with the row limits and the stretch band, drawn by ``doc/plots.py`` from
   the values of the clean-clone CI run of commit d066c78 (seven drawn cells extracted).

.. figure:: images/pulse.png
   :width: 100%

   The 100 ns pulse of 3.3 V through 1.5 kOhm on VPP with the chip unpowered, at the case with the
   largest cell current (tt, vdd held at 0.7 V: 0.112 uA). The clamp holds the pad near 0.86 V after a
   peak of 1.09 V. Drawn by ``doc/plots.py`` from a rerun of the own deck of the clean-clone CI run of
   commit d066c78, seven drawn cells extracted.

.. figure:: images/program_ramp.png
   :width: 100%

   Program mode at fs_hot, the corner of the largest drop (88.0 mV, P4 22.0 Ohm): the 20 us ramp, the drop
   from the pad to ``vpp_col`` and the 4 mA bench load. Drawn by ``doc/plots.py`` from a rerun of the own
   deck of the clean-clone CI run of commit d066c78, seven drawn cells extracted.

Area
----

All twelve leaf cells are drawn. The column's area is the sum of their bounding boxes, as signoff reports
them, each counted as often as the column's netlist instantiates it, plus an allowance of 20 % of that sum
for the top-level wiring between cells (``layout/column_area.py``, ``make area``). The column has no
floorplan of its own yet, because it is to be placed with the 16 by 16 array around it, so that allowance is
a planning figure, not a drawn one. The anti-fuses, a bench model with no layout, are not counted.

.. list-table:: Area of the column (um2), make area on the committed layouts
   :header-rows: 1
   :widths: 24 10 14 14 38

   * - Cell
     - Count
     - Each
     - Total
     - Notes
   * - wl_shifter
     - 18
     - 174.1
     - 3134
     - hv level shifter, 18 copies (16 rows, reference, enable)
   * - vpp_clamp
     - 1
     - 3111
     - 3111
     - 3 pF trigger cmim, 200 um clamp
   * - vpp_switch
     - 1
     - 1807
     - 1807
     - 350 um P4 under the 2.4 pF decoupling
   * - reference
     - 1
     - 1152
     - 1152
     - legs, replicas and the twelve blank-margin unit loads
   * - read_timer
     - 1
     - 1049
     - 1049
     - three delay cmims, two bent rppd
   * - wlb_boost
     - 1
     - 660.7
     - 660.7
     - devices under the 23 um boost cmim
   * - row_gate
     - 16
     - 22.8
     - 364.1
     -
   * - sense_amp
     - 1
     - 317.7
     - 317.7
     -
   * - bitcell
     - 16
     - 14.2
     - 226.7
     -
   * - dummy_bitline
     - 1
     - 198.4
     - 198.4
     - fourteen copies of the bitcell's devices
   * - precharge
     - 1
     - 117.7
     - 117.7
     -
   * - reference_select
     - 1
     - 107.3
     - 107.3
     - decode and two placed row gates
   * - cells
     -
     -
     - 12246
     - sum of the drawn cells
   * - wiring allowance
     -
     -
     - 2449
     - 20 % of the cells
   * - column
     -
     -
     - 14695
     -

With 18 copies the shifter is the largest item of the column, and its layout leaves space free above the
vdd-domain inverter, so a tighter shifter is the first place to save area. The five cells drawn last take
2380 um2 in all, against the 6510 um2 that the former estimate gave them from their devices' PCells times
the largest wiring factor of the cells then drawn.

Unmet rows
----------

The rows below are not met in the clean-clone CI runs named. A stretch row gates
nothing, and the CPU budgets are the project's.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Row or item
     - Limit
     - Best figure, and why
   * - trip_margin_narrow, stretch
     - 9 to 11 kOhm
     - 11.17 kOhm at ss_cold and 11.86 kOhm at fs_hot, every leaf cell extracted, clean-clone CI run of
       commit 2e357a4. The rppd sheet spread and its temperature coefficient span a ratio of 1.26,
       wider than the 1.22 that the window allows, so no untrimmed leg meets both ends.
   * - misread_low_supply, stretch
     - 0 bits, 30 samples a corner at 1.0 V
     - 0 in 147 of the 150 runs; 3 runs (ff_hot samples 14 and 17, sf_cold sample 22) stop with a timestep
       too small at ``vdd`` since every leaf cell is extracted, so the row is not measured. ngspice's
       default trtol ran all of them, at 11 % more CPU time a run than the CI's cap leaves room for.
   * - ci_cpu, budget
     - 150 CPU minutes for the whole CI run, never more than 190
     - 201.4 CPU minutes in the clean-clone CI run of commit 2e357a4, 29.5 minutes on 8 cores, over the cap
       as well (162.4 in that of d066c78, with five cells as schematics, on a faster run of the machine). The
       attempts are in "Design notes", sections "Logic and benches" and "Drawn blocks", and
       ``doc/records/ci_time.txt``.
   * - column_cpu, budget
     - 6 CPU minutes a corner
     - 851 s a corner in the clean-clone CI run of commit 2e357a4, at a 0.3 ns step and reltol 2e-4 with
       20 pF of decoupling (752 s at reltol 5e-4 in that of d066c78). Looser settings and a clock sent as
       digital events each stopped a corner, and a shorter wait after ``ready`` misread the first row at
       ss_cold.
   * - read_cells_cpu, budget
     - 12 CPU s a run
     - 15.2 s a run in the clean-clone CI run of commit 2e357a4 (12.8 s in that of d066c78), with the reads
       36 ns apart and a 0.2 ns step; a larger step, a looser reltol and reads 32 ns apart each made some
       mismatch runs stop

Two budgets of "OTP column architecture" (section "Budgets"), which are not rows, are missed as well.
The latch's random offset sigma is 3.14 mV against 3 mV at tt with 100 samples on the extracted sense
amplifier (``make offset-causes``, ``doc/records/offset_causes.txt``), and the misread rows still hold. The
same run gives 4.90 mV on the schematic and 4.08 mV on the schematic with the extracted wiring added: the
wiring capacitance on the latch's nodes and the drawn devices' junctions lower the offset, and the
column's benches, which merge each device's fingers into one mismatch draw, see 3.53 mV. The cell path is 6.39 kOhm against 6 kOhm at ss,
105 C and 1.08 V with slow passives (a crossing run by ``make crossings`` outside CI, seven drawn cells
extracted), where the trips and differentials still meet their rows.
