Design notes
============

Each note records a failure met while building the column, its cause and the fix. Figures come from
``signoff sim`` runs of the schematic unless a note says a block-level deck or an extracted layout made them.

VPP path
--------

en_hv coupled up by the pulse edge
   On a block-level deck at ss_cold, the floating ``en_hv`` node reached 0.25 V at the pulse edge.
   The plan's long P3 (L = 5 um, 1.5 um2 of gate) and 10 um wide N3 and N4 coupled the pad edge onto
   it through their overlap. We cut P3 to L = 1 um and N3 and N4 to 2 um, which leaves 0.12 to 0.16 V.

vpp_col lifted through P4's junction
   At ff_hot (block level) ``vpp_col`` reached 0.14 V during the pulse, charged through the drain
   junction of P4 into its pad-tied n-well. A 2.4 pF cmim decoupling ``vpp_col`` brings it to 0.04 V.

Access gates switching at both edges of the pulse
   In the whole-column pulse bench at tt with VDD held at 0.7 V, the cells carried 3.06 uA although
   ``vpp_col`` stayed at 0.04 V. With ``prog``, ``pgm`` and the rows held high, every access gate
   was on before the pulse. ``trig_fast`` switched them off at the rising edge and, when it died with
   the pad, back on at 144 ns; each edge injected charge into the floating ``wlp`` nodes. A weaker
   row-gate pull-down cut only the first spike (to 0.84 uA). We now hold ``wle`` and ``ready`` low
   until ``trig_b`` has charged (an inverter from vdd with its gate on ``trig_b``), so the access
   gates never switch during the pulse; the cell current is 0.079 uA.

Read timing and sensing
-----------------------

wlb floated and sagged after every read
   The word-line shifter's keepers are weak on purpose, sized for program mode, so with the boost control
   taken from such a shifter ``boost_hv`` took over 100 ns to fall from a boosted supply, while the
   shifter's crowbar current drained ``wlb`` to about 0.9 V and the next read started low. ``wlb_boost``
   now has a shifter of its own with stronger keepers (it never sees more than about 2.4 V), and the
   plate drive is gated by ``boost`` as well as ``boost_hv``. The hold switch still cannot close before
   the plate rises.

Latch offset sigma of 11 mV
   With its inputs near ground the PMOS input pair runs at a large overdrive and low gain, so mismatch of
   the latch devices reaches the input almost undivided. A two-step tail (a weak tail that integrates,
   then a strong tail about 1 ns later), a 16/0.5 um input pair and longer latch devices bring the sigma
   to 4.7 mV on a block-level deck (16 seeds, tt). A double-tail latch was worse (14 mV). The plan's
   budget of 3 mV is still missed; the misread rows are the judge.

Latch held at balance on coarse time steps
   With a 0.5 ns step the simulator kept the latch at its balance point and the read came out wrong.
   ``read_cells`` runs with a 0.2 ns step.

Whole-column operating point at -40 C
   The whole column failed its operating point at ss_cold ("timestep too small") although every block
   converged alone. The nodes between an off access device and a blocking device in subthreshold float at
   -40 C, and KLU reported a singular matrix there. A 1 TOhm shunt on every node (``rshunt`` in the
   project's simulator options) fixes it and moves no figure.

Operating point of the mismatch runs
   Some ``read_cells`` mismatch runs (tt samples 23, 24 and 27 among them) stopped at the operating point,
   after gmin and source stepping failed and the transient operating point gave up. Rerunning sample 23 by
   hand showed the first cause: the deck set an ``.ic`` on both latch nodes ``hold`` and ``hold_b``, and the
   clamped pair defeated gmin stepping; with one node set, the operating point converged in dynamic gmin
   stepping. At ss_cold, though, sample 4 still failed with every node at NaN, with the column enabled or not.
   ``read_cells`` and ``trip`` now skip the operating point. The supplies ramp in 1 ns from zero (``uic``), with
   the trigger capacitor and its inner plate node starting charged, so the ramp does not fire the VPP clamp,
   and with the output latch set. 30 samples at ss_cold (1.08 V and 1.0 V) then ran without a failure, and
   the runs take about half the time, because the operating point had cost about as much as the reads.

Runs from zero read before the column had settled
   The first crossing run of ``cell_path`` gave a flat 21 uA from 1 to 40 kOhm at ss and -40 C with fast
   passives: the read came 10 ns after the supply ramp, while ``wlb`` was still charging through its hold
   switch (about 0.9 V after 17 ns), so the boost came late and low. ``wlb`` and its boost capacitor now
   start at vdd, and ``trip`` and ``cell_path`` read at 14 ns, once ``vpp_col`` has charged. The same run
   gave a negative select delay, because ``ref_top`` rises with ``vpp_col`` at power-up; the delay is now
   measured from 13 ns on.

Differential blended with the kickback
   With ``reltol`` at 1e-3 the blank-cell differential at tt read 39 mV against 45.9 mV. A single 0.4 ns time
   step spanned the strobe edge, and the value found at the ``sae`` crossing was interpolated between the
   settled bitlines and the latch's kickback (both lines jump by 50 to 100 mV). The differential is now taken
   0.5 ns before ``sae`` crosses vdd/2, where the inputs have settled and the latch has not kicked back, and
   ``reltol`` stays at 1e-4. Looser ``abstol`` (0.1 nA), ``vntol`` and ``chgtol`` (0.1 fC) halve the cost and
   move the differential by less than 0.01 mV and the access time by about 0.2 ns.

Time steps of 1 ns stop at the boost
   With a 1 ns maximum step, 8 of 30 ``read_cells`` samples at ss_cold stopped with a timestep too small,
   always a few ns after ``rd`` rose (the boost) or near the end of the read window; ``method=trap`` failed 14
   of 30. With a 0.2 ns maximum step all 30 ran. The column bench keeps 0.2 ns too: at ss_cold it stopped
   with 1, 0.5 and 0.4 ns, at 2.0, 3.8 and 4.6 us, and ran with 0.3 ns (446 CPU s) and 0.2 ns (511 CPU s).
   We keep the step that has run at every corner.

Mismatch runs stopped at the strobe at ff_hot
   In the first whole CI run after these changes, 3 of the 150 ``read_cells`` runs at ff_hot (1.08 V and
   1.0 V) stopped with a timestep too small at the strobe or the boost, "trouble with node vdd". The charge
   tolerance of 0.1 fC caused it: the same samples ran with the kit's default. Halving it (0.05 fC) mended
   those three, but 2 of 30 samples at ff_hot and 1.0 V still stopped. The bench's supply had no decoupling,
   so vdd took the strobe's and the boost's current steps through 0.5 Ohm alone. With 10 pF on vdd, as a
   chip has beside the column, and 0.05 fC, all 120 samples at ff_hot and ss_cold ran, at about 15 CPU s
   a sample.

Program bench stopped during the ramp again
   Two CI runs stopped the program bench at ss_cold near 6.1 us, as the first cut once did, and a 0.5 ns
   first step, a gmin of 10 pS and trapezoidal integration each mended one version of the column and failed
   on the next. The pad is near 0.8 V there, where the pad-supplied inverters and the enable shifter on
   ``trig_b`` switch with little drive. With 10 pF of supply decoupling and node shunts of 10 GOhm in the
   bench, all nine corners and crossings ran; the shunts add about 0.1 uA to the switch current (0.14 uA at
   tt against 0.03 uA) and move the drop by 0.002 mV.

Read window raced the latch
   The window used to end from a short RC after ``sae``, 0.3 ns after the latch resolved at fs_hot, and the
   reference select (``rwl``, one inverter with two loads) fell 0.1 to 0.16 ns before the selected ``wl`` (a
   NAND with 16 loads), so ``rbl`` collapsed first. The reference select gates now copy the row gate and hang on
   ``wl_on`` beside the 16 row gates, and the end RC is 2.7 times longer. ``read_cells`` prints the time from
   ``dout`` crossing vdd/2 to the first fall of the selected ``wl`` or the reference select
   (``t_window_after_latch_ns``), and the lead of the reference over the cell (``t_reference_cut_first_ns``).

Cell path and reference
-----------------------

Normal trip pulled up by the leg's capacitance
   With a 1 um wide normal leg the tt trip was 102.6 kOhm and the 0.9 and 1.1 times probes read +11.3 and
   +3.2 mV, because the leg's capacitance behind the replica devices takes part of the latch kickback on
   ``rbl``. A minimum-width leg (a quarter of the area) gives 95.1 kOhm and +4.1 and -4.2 mV.

First-cut loads too weak at ss_cold
   With 3 kOhm and 1.2 kOhm loads the margin-range ``rbl`` sat at 95 mV and the blank differential was
   -26 mV at ss_cold. Loads of 3.5 kOhm and 1 kOhm give 80 mV and -32 mV.

Fourteen dummy cells on rbl
   The plan asked for 16 dummy cells on ``rbl``. The two replica legs already hang their access devices
   on ``rbl``, so 14 dummies give it exactly the 16 access drains that ``bl`` carries; the dummy
   program-driver drain sits in the precharge block. The dummies' blocking gates are at vdd rather than
   on ``wlb``, so they add nothing to the bootstrap load.

Strong cells saturate in the normal range
   A 1 kOhm cell lifts ``bl`` to about 0.3 V across the 3.5 kOhm load, so the blocking device saturates
   near 66 uA at ss_cold. No decision depends on it (such a cell is far from the trip); the cell-current
   sweep runs in the margin range, where the path stays at or below 4.8 kOhm. Not changed.

Stretch margin window out of reach untrimmed
   The margin trip is 8.79 kOhm at sf_cold and 11.08 kOhm at fs_hot. The spread is the rppd sheet
   (about 10 % either way) plus its temperature coefficient, a ratio of 1.26 against the 1.22 that the
   9 to 11 kOhm window allows, so no leg value meets both ends without a trim.

Drawn blocks
------------

Precharge residue at release
   When ``pre_bl`` falls, the ground and equaliser devices inject charge that pushes both bitlines 19 to
   28 mV below ground, and the bitline loads drain it in about 0.1 ns. Measured 0.5 ns after ``pre`` starts to
   fall, the residue was 6.1 to 8.0 mV on the extracted block, over the block's own 5 mV row. The residue is
   common mode (the imbalance is 0.01 mV) and gone long before the strobe, so the row now measures 0.5 ns
   after ``pre`` crosses vdd/2, the usual reference: 3.0 to 4.9 mV. At the crossings the residue then missed
   again, 8.6 mV at ss and 105 C and 6.0 mV at ff, 105 C and 1.08 V with slow passives. We halved the ground
   and equaliser devices to 0.5 um, which still ground a 300 mV bitline within a few ns: the residue is 1.5
   to 2.7 mV at the three corners and at most 4.5 mV (ss, 105 C) at the crossings. The precharge
   configuration keeps that crossing as a corner of its own. The first whole CI run after the change failed
   the block's LVS: with the narrower fingers the Metal1 stripes above the ground devices no longer reached
   them, and the vss bar of the program driver met its net only through the substrate. The stripes now
   start from the finger width.

Margin loads cannot share a centroid in ten slots
   Five and five equal fingers have no common centroid in one uniform row of ten. The margin loads take eleven
   slots with the middle one empty (A B B A B _ A A B A B), and both centroids fall on the axis.

Offset sigma lower on the extracted sense amplifier
   The sense amplifier's offset sigma is 2.9 to 4.1 mV on the extracted netlist and 5.0 to 5.5 mV on the
   schematic (30 samples a corner). We first put this down to each drawn finger drawing its own mismatch,
   but the kit scales its mismatch with a device's whole area, so four fingers average back to one device.
   A run of 100 samples at tt of each netlist (``make offset-causes``, ``doc/records/offset_causes.txt``)
   separates the causes: 4.90 mV on the schematic, 4.08 mV with Magic's wiring capacitors added to it,
   3.53 mV on the extracted devices with each device's fingers merged, and 3.14 mV extracted. The wiring
   (about 5.5 fF on ``x_bl`` and ``x_rbl``, 4.4 fF on ``out_p`` and ``out_n``) slows regeneration, and the
   extracted devices' junction areas and missing pre-layout overlap move the latch's node capacitances
   further. The last step, one draw per finger, is 1.2 standard errors and not established. The misread
   rows hold with any of these, because the smallest mean differential at ss_cold is 32 mV.

Moved out of the reference
   The range decode and the two reference select gates are a leaf cell of their own (``reference_select``),
   and the fourteen dummy cells of ``rbl`` are another (``dummy_bitline``). The drawn ``reference`` holds the
   legs, their dummy segments, the replica devices and the bitline loads. Both cells were later drawn as
   copies of what they stand beside: the reference select places the drawn row gate twice, and the dummy
   bitline repeats the bitcell's devices and geometry fourteen times.

Trigger capacitor lost its initial condition once extracted
   The benches that start from zero charge the trigger's cmim with an ``.ic`` on its inner node
   (``xcolumn.xclamp.xtrig_c.1``, behind the model's 55 mOhm). Magic numbers the devices it extracts, so that
   node became ``x18.1``, and ngspice drops an ``.ic`` on a node that does not exist with a warning. With the
   extracted clamp and no charge on the cmim, ``trig_b`` fell into it at the first step, the clamp fired and
   ``read_cells`` at tt read nothing (every timing measure missing). The finger-merged netlist that the
   column simulates now gives each kit device other than a MOS its schematic name when exactly one
   schematic device of that model sits on the same nets, so the ``.ic`` reaches the cmim in both netlists.

Extracted fingers multiplied the column's device evaluations
   Magic writes every finger as a device of its own: the word-line shifter's 8 devices become 17, and
   the column holds 18 shifters. A ``read_cells`` run at tt spends 11.1 of its 12.3 s of analysis in
   device evaluation (ngspice's ``rusage``). Counted from the schematics, the column evaluates about 480
   devices a step with each device's fingers as one, and about 690 with every finger a device of its
   own, so extraction as Magic writes it would have added about 40 % to both long benches. ``make merged``
   writes each drawn block's extracted netlist with parallel fingers merged into one device of ``ng``
   fingers, with their junction areas and perimeters summed and every capacitor of Magic's kept; the
   column's configuration names these as its extracted netlists. ``read_cells`` at tt took 16.2 s with
   the clamp, shifters and cells extracted this way, against 16.5 s before with three blocks extracted.

Word-line release faster once the shifter is drawn
   ``t_wlp_fall_ns`` at ss_cold went from 95.6 ns with the schematic shifter to 70.1 ns extracted, more
   than the 10 % that a layout should move a figure. The kit's hv models add a pre-layout estimate to a
   schematic device (``pre_layout=1``: more gate overlap and an outer fringe) and compute its junction
   areas themselves; the extracted devices carry ``pre_layout=0`` and the drawn areas. On the shifter's
   own bench at ss_cold the deselect takes 93.2 ns on the schematic, 58.7 ns on the same devices with
   ``pre_layout=0`` and no wiring, and 68.6 ns extracted, so the drawn wiring adds about 10 ns and the
   schematic's estimate had been pessimistic by about 35 ns.

Trip bisection stopped near balance at sf_cold
   With the clamp, shifters and cells extracted and the margin segments at 20 um, 3 of 31 ``trip`` runs at
   sf_cold (the nominal one among them) stopped with a timestep too small at ``vdd``, about 2.5 ns after
   ``sae``. Each time a bisection step had put the fuse within 1 % of the trip (9228.6 Ohm against a trip
   of 9.35 kOhm in the nominal run), so the latch still sat near balance, both outputs rising together,
   when the late strobe switched in its extra tail current. The same read alone passed with a maximum
   step of 0.1 ns, with ``reltol`` at 5e-5, or with 10 GOhm shunts, but only the smaller step passed all
   three cases. ``trip`` and the model bench's margin trip now take 0.1 ns, which cost about 12 % of a
   ``trip`` run (48.5 s for one sf_cold sample).

A leg fault no longer passes LVS
   The planted fault that draws both margin segments 30 % long was meant to pass LVS and move the model.
   With signoff now comparing the merged resistor length, ``signoff extract`` refused the faulty layout,
   so ``make merged`` could not build the column's netlist under that fault. The fault that moves the model
   (``margin_leg_long``) now sizes the leg long in the schematic and the layout alike, which LVS cannot see.
   Its first run ended the model bench with an error instead of a figure: the transistors' margin trip,
   13.2 kOhm, lay outside the bisection's bracket of 7 to 14 kOhm. The bracket now reaches 20 kOhm, with
   the probes at 9.5 and 12 kOhm around the 10.5 kOhm leg, and the model's margin trip reads 13.76 kOhm
   at tt under the fault, outside its 8 to 13 kOhm row. The layout-only fault stays in the reference's own
   configuration, where the drawn-leg rows catch it.

Planted faults drew over each other
   The first clean-clone CI run with the new faults failed the fault ``margin_leg_long``: its build stopped
   in the kit's PCell library with "No such file or directory: '/tmp/rfcmim_code_pre.py'". signoff builds
   the faults of a configuration in parallel, and the library writes its preprocessed modules under fixed
   names in the temporary folder and deletes them after import, so the switch's drawing (for
   ``enable_hold_removed``) removed the file that the reference's drawing was reading. ``layout/kit.py`` now
   imports the library with a temporary folder of its own. Seven drawings started at once ran three times
   in a row afterwards, and every drawn cell's geometry was unchanged, compared layer by layer.

Normal trip moved with the drawn cell
   With the cells extracted, trip_normal at tt went from 95.7 to 88.8 kOhm (the margin trip did not move,
   10.59 kOhm), and by about the same fraction at every corner. A ``trip`` run at tt with only the cell put
   back to its schematic gave 95.7 kOhm again. The drawn cells carry their drawn junction areas and no
   pre-layout overlap, while the 14 dummy cells of ``rbl`` are still schematics, so ``bl`` now carries less
   capacitance than ``rbl``; in the normal range, whose load settles slowest, ``V(bl) - V(rbl)`` at the
   strobe moved by about 1.1 mV (``bl_diff_normal_090_mv`` 3.56 against 2.41 mV). Drawing the dummy bitline
   with the cell's own devices should restore the match; until then the normal trip stays inside its row at
   every corner (77.3 to 100.6 kOhm). With the dummy bitline drawn so (clean-clone CI run of commit 2e357a4)
   trip_normal at tt is 95.7 kOhm again, and 82.7 to 107.3 kOhm over the five corners.

Drawing rules met by the new blocks
   A single stacked via left its landing on the metal between two cuts below the minimum area
   (M2.d, M3.d, 0.144 um2): each such landing gets a 0.29 by 0.5 um pad. The shifter's ``ntap1`` taps at
   0.4 um gave an nBuLay only 0.88 um tall (NBL.a), and they are 0.6 um now. A 0.29 by 0.29 um contact and
   via pad on the cell's ``wlb`` was below Metal1's minimum area (M1.d), and it is 0.4 um tall now. In the
   switch, a Via1 standing alone on a narrow stripe or gate contact left 0.084 um2 of Metal1 (M1.d, seven
   markers), and each such via got a 0.29 by 0.35 um landing pad.

LVS compares the length of a series-merged resistor
   signoff's help says that resistor bodies are not compared, but its LVS refused the reference with the
   margin segments drawn 22.3 um instead of 20.25 um (``L=44.6`` against ``L=40.5`` after merging the two in
   series),
   and a copy of the trigger resistor drawn at 45 um instead of 52 um. We keep the reference's rows on each
   leg's value at tt as well, because they check the value that sets the trip rather than the drawn
   length, and the pending list records what the help and the runs say.

Strobe later once the read timer was drawn
   On the timer's own bench, ``rd`` to ``sae`` in the normal range is 9.05 / 11.89 / 7.39 ns (tt / ss_cold /
   ff_hot) extracted, against 8.55 / 11.21 / 6.98 ns for the schematic timer inside the column, about 6 %
   later; the blank-margin strobe moves by 1.5 to 2 %. On the same bench at ss_cold the schematic timer gives
   11.27 ns, and removing the extracted capacitors one group at a time split the 0.62 ns: 0.40 ns from 1.5 fF on ``dly_b``, which the first inverter drives slowly
   while ``dly`` ramps through its threshold, 0.16 ns from ``dly_b_b``, 0.32 ns from the top-plate fringe and
   vias on ``dly``, and 0.22 ns from the 16 um cmim's bottom plate, which floats behind its switch in the
   normal range and hangs on ``dly``. The drawn junction areas, smaller than the model's defaults, take
   0.40 ns back, and the rppd's own parasitics are the same in both netlists. The timer's row (6 to 12 ns)
   holds with 0.11 ns to spare at ss_cold; the column's access time grows with it and stays within 20 ns.
   A shorter strobe would need a smaller delay cmim or resistor, which we have not made.

Boost capacitor named by Magic in the boost's own bench
   The column's benches set the boost cmim's inner node with ``.ic`` by its schematic name, which the
   finger-merged netlist keeps. The boost's own configuration simulates Magic's netlist, where the cmim is
   ``X8``, so its bench starts from the operating point instead: ``boost`` low, ``wlb`` at vdd through the
   hold switch, the plate at vss.

Step failures once every leaf cell was extracted
   The first clean-clone CI run with all twelve leaf cells extracted (commit 83266a0) stopped with a timestep
   too small in the column bench at ff_hot, fs_hot and sf_cold (2.98 to 3.75 us, "cause unrecorded"), in 2 of
   the 60 ``read_blank_margin`` mismatch runs and in 3 of the 150 ``read_cells`` runs at 1.0 V ("trouble with
   node vdd", 20 to 91 ns), where every run had passed with five cells as schematics. At ff_hot the column
   stopped 1.7 ns after a read's ``rd``, while ``boost_hv`` rose through 0.64 V and the boost began to lift
   ``wlb``, and the step fell from 0.2 ns to its minimum at one time point, so Newton's method found no
   solution even for the smallest step. These stops move with any change to the circuit or the options:
   with the boost, the read timer, the row gates or the reference select and dummy bitline put back to their
   schematics one at a time, the same run (ff_hot, with the decoupling below) still stopped, at 1.35 to
   4.15 us. In the column bench,
   ``itl4=50`` and ``gmin=1e-11`` did not move the stop, reltol 1e-4 with ``xtrtol`` at 35 stopped at
   2.75 us, a 0.25 ns maximum step ran ff_hot but stopped at ss_cold, and 20 pF of decoupling on ``vdd``
   (10 pF beside each column, as the read benches have) ran four corners and stopped at ff_hot. Decoupling
   with reltol 2e-4 ran all five corners, and the bench now has both. In the next clean-clone CI run
   (commit 2e357a4) it took 851 s a corner, against 752 s in the run of commit d066c78. ``read_blank_margin`` drops the trtol of 15 for ngspice's default of 7, which ran all
   65 of its runs (reltol 5e-4 with trtol 15 did too). The same change ran all 305 ``read_cells`` runs, the
   three at 1.0 V among them, but made a run 11 % longer (22.2 against 19.9 CPU s on three paired runs), and
   the CPU cap of the whole CI has no room for it, so ``read_cells`` keeps trtol 15 and the three runs at
   1.0 V stay unmeasured. Their row, ``misread_low_supply``, is a stretch row, and the pending list holds it.

CPU time over the cap with every leaf cell extracted
   The clean-clone CI run of commit 2e357a4 passed every configuration but took 201.4 CPU minutes, over the
   cap of 190. Part of that is the design: with every leaf cell extracted a ``read_cells`` run took 8 %
   longer than with five cells as schematics (the nominal runs at ss_cold and ff_hot took 28.1 CPU s
   together, against 26.0 s for the same pair run just after with the schematics), and the column bench's decoupling and reltol of 2e-4 cost it about 13 %. Part is the machine:
   ``trip``, ``cell_path`` and ``idd``, whose decks did not change, took 31 to 53 % longer a run than in the
   CI run of commit 83266a0 an hour before, and eight copies of one ``read_cells`` run at once took no more
   than one alone (13.2 to 17.8 against 15.1 s), so the slowdown was not the run's own parallelism. The
   attempts on the two long benches that did not stop a run have all been taken; the CPU time stays in the
   pending list.

Blank-margin range
------------------

Kickback moved the blank-margin trip
   With the plan's load ratio of 3.5 (two unit loads on ``bl`` against seven on ``rbl``) the trip at tt on the
   schematic was about 475 kOhm, not the 342 kOhm of the DC ratio: a 400 kOhm cell read 1 although
   ``V(bl) - V(rbl)`` was -12 mV before the strobe. The waveform after ``sae`` showed the cause. The latch's
   tail lifts both bitlines by 60 to 100 mV within 0.5 ns, and ``rbl``, at a quarter of ``bl``'s impedance,
   recovers first, so ``bl`` stays above it while the weak tail integrates. The shift is a fixed share of the
   reference current and does not depend on the load value, so we take it into the ratio: two units on ``bl``
   against six on ``rbl``. The trip is then 327 kOhm at tt on the extracted cells (274 to 371 kOhm over the
   five corners), and the model takes the latch offset of this range from a sense amplifier run with the
   range's own source impedances.

A strobe glitch at power-up read as the strobe
   At ss_cold ``sae`` crosses vdd/2 once while the supply ramps, 0.8 ns into the run. The trip bench's
   differential probes in the blank-margin range read the bitlines there, and the model bench took a strobe
   time of -13.3 ns from it, which the model refuses. The decisions, taken from ``dout`` at the end of each
   read, were right. Both benches now look for the strobe from 13 ns on, after the supply ramp.

An R and C stand-in missed the blank-margin offset
   The model's first blank-margin offset came from the sense amplifier fed through two resistors with
   100 fF on each input, and the model's trip then missed the transistors' by 14 to 16 % at tt. An AC
   analysis at the read point gave 100 fF on ``bl`` but 167 fF on ``rbl``, mostly the channels of ``rbl``'s
   six unit loads, which are on in this range, and the units' gates sit on the range decode's small drivers,
   which take part of the kickback. The model bench now measures the offset on the real bitline blocks
   (reference, decode, cells, dummy cells and precharge, ``benches/model/blank_offset.spice``), with the
   latch's floating tail started at the level the column's read gives it: -17.35 mV at tt against
   -17.4 mV in the whole column, and the model's trip within 1.2 % of the transistors' at four corners.

Word-line release could not fail on row 1
   ``read_cells`` gave a word line that never fell the time of the run's end, which is exactly the row's
   100 ns for row 1, so a stuck ``wlp1`` passed. A missing fall now counts as 1 us, and the row also runs on
   the 30 mismatch samples at ss_cold and 1.08 V. At 1.0 V, outside the specified supply, every run misses it
   (``doc/records/word_line_release_low_supply.txt``); no read was wrong there.

The cell's own row could barely fail
   ``cell_path`` in the bitcell's configuration measures the path at a 30 kOhm fuse, 1.43 to 1.55 kOhm against
   5 kOhm, and either device drawn at half its width still passed it. The path is largest at a strong cell's
   current, so a second row measures it at a 1 kOhm fuse with ``wlb`` at its ss_cold level: 2.87 to 3.29 kOhm
   drawn, 4.15 kOhm or more with either device at half width, against 3.8 kOhm
   (``doc/records/bitcell_half_width.txt``).

Logic and benches
-----------------

``weak`` is a keyword
   Icarus refused the sequencer's port ``weak``, a keyword of SystemVerilog. The port is ``weak_bits``.

Icarus runs once in a process
   Two d_cosim instances of the sequencer in one deck stop with "This VVP simulation has already run and
   can not be reused". The column bench therefore runs both sequencers in one co-simulation shell.

ngspice's Icarus shim passes 32 bits a port
   A shell with one output vector of 104 bits hung the simulation after reset, and outputs of 33 to 48
   bits did the same in a small test. The shim exchanges one 32-bit word a port, so the shell splits its
   outputs into ports of at most 32 bits. Icarus keeps their declared order, which the deck's node list
   follows.

``>`` in a control line is a redirection
   ``let level = v(x) > half`` wrote the vector to a file named ``half`` and kept the raw voltage. The
   comparison is written ``gt``.

The sequencer ran three clocks a read in the co-simulation
   With the adc_bridge thresholds at 0.3 and 0.7 vdd the clock passed through the unknown state on every
   rising edge, and Verilog counts both 0 to x and x to 1 as a rising edge. The sequencer stepped twice
   a clock: reads came every 60 ns with ``rd`` high for 20 ns, and the 4 us wait after ``ready`` lasted
   2 us, although the bench still read 96 bits at tt. The bridges now have a single threshold at vdd/2;
   a test deck shows a read every 100 ns with ``rd`` high for 40 ns, and the first row 4.07 us after
   reset is released with ``ready`` high.

Column bench stopped at the strobe
   With a maximum step of 2 to 5 ns the column bench stopped with "timestep too small" a few ns after
   ``rd`` rose, at tt, ss_cold and fs_hot, always where the timer's delay node was about to fire ``sae``
   and the step had grown to about 1 ns. ``read_cells`` never met it, because its 0.2 ns step bounds the
   maximum step too. The column bench now runs with a 0.2 ns maximum step, and reads 96 bits at all five
   corners; it costs about 22 CPU minutes a corner. XSPICE also cuts ``trtol`` to 1 for the whole
   circuit once a code model is present; the deck sets ``xtrtol`` back to 7, the value every other bench
   runs with.

Program bench stopped during the ramp at ss_cold
   With the default first step of 10 ns the program ramp stopped with "timestep too small" near 6 us at
   ss_cold ("trouble with node vdd"). A 1 ns first step with a 10 ns maximum runs at every corner and
   gives the same drop (77.8 mV at ss_cold) as a 2 ns step did.

Pad-supplied enable shifter no longer fails the pulse
   We planted the slip that the review's L1 describes (the enable shifter supplied from the pad instead of
   ``trig_b``). ``en_hv`` then reached 1.0 V during the pulse at tt with VDD at 0.7 V, but the cells carried at
   most 0.05 uA at tt, ff_hot and fs_hot: the clamp holds the pad near 1 V and the access gates stay off. The
   planted circuit fault therefore removes the access-gate hold instead, which gives 1.5 to 4.3 uA at 0.7 V.

Benches over their CPU budget
   ``trip`` took 149 s a corner, 22 transient runs each with its own operating point. The cell-current sweep
   moved to a bench of its own (``cell_path``, five points), each trip search takes two probes and three
   bisection steps, and every run starts from zero; ``trip`` now takes about 55 s at tt and ``cell_path`` 29 s.
   ``idd`` took 101 s at tt; started from zero, with the looser tolerances and a 1 ns maximum step (it runs
   at tt alone) it takes 56 s and reads 28.09 uA against 28.32 uA.
   The column bench took 22 CPU minutes at tt, against a budget of 6. Three attempts, all at the schematic:
   looser current and charge tolerances with a 20-clock wait after ``ready`` in place of 200 (11 minutes at
   tt), a larger maximum step (stopped at ss_cold, see above), and a stop once both sequencers are done with
   one kit inverter in place of two on each input (8.5 minutes at ss_cold). A wait of 8 clocks saved
   another 6 % but failed: at ss_cold the first read of each column (row 0, normal range) came out 0,
   about 200 ns after ``ready`` rose. The likely cause, which no waveform of that run confirms: the
   word-line shifters come up with their outputs high when ``vpp_col`` rises, as they did in the benches
   that start from zero, and at -40 C their keepers take about 100 ns to pull them down. With 20 clocks
   all 96 bits were read at every corner. The budget is still missed and stands in the
   pending list.

A looser reltol stopped mismatch runs
   On the same machine the benches took 25 to 35 % more CPU time than in the previous whole CI run (``trip``
   69 s at tt against 55 s), which put the CI budget at risk. With ``reltol`` at 1e-3 in place of 1e-4 a
   ``read_cells`` run took about 30 % less, the differentials moved by less than 0.002 mV, and every row of
   the nominal runs at ss_cold was met. Of 120 mismatch runs at ff_hot and ss_cold (1.0 and 1.08 V),
   though, 2 stopped with a timestep too small at the strobe (ss_cold, 1.08 V, sample 28 among them),
   where all 300 had run with 1e-4. ``reltol`` stays at 1e-4.

Program ramp and a mismatch read stopped once more
   The same CI run stopped the program bench at ss_cold at 6.19 us, where ``unsettled`` falls through half
   of vdd and ``wle`` and ``ready`` switch on, the place where earlier versions of the column stopped too.
   A maximum step of 5 or 20 ns, a tighter ``reltol`` or the read benches' absolute tolerances each
   mended it; the bench now takes the read benches' tolerances (0.1 nA, 10 uV, 0.1 fC) and runs at the
   five corners and the four crossings. One ``read_cells`` sample of 300 (ff_hot, 1.0 V, sample 28) stopped
   at 28.9 ns as ``dout`` switched after a normal, resolving read. With a maximum step of 0.1 ns instead of
   0.2 ns it ran, and the next clean-clone CI run signed off every configuration with no run stopped, but
   took 197.7 CPU minutes against the cap of 190: ``read_cells`` took 21.6 s a run (110 minutes) and the
   column bench 661 s a corner, and the planted fault ``dummy_access_on`` reran the trip bench at 86 s a
   corner. On a quiet machine, four samples in parallel, a run took 16.8 s at 0.1 ns, 14.7 s at 0.15 ns
   and 13.8 s at 0.2 ns, and the stopped sample runs at 0.15 ns. We tried both savings in one clean-clone CI run: ``read_cells`` at
   0.15 ns, and the fault judged on model_margin_trip, whose bench takes 40 s a corner (the transistors'
   margin trip went to 17.0 kOhm under the fault at tt, the model's stayed at 10.6 kOhm). That run failed:
   a binding mismatch run (ff_hot, 1.08 V, sample 1) stopped at 178.7 ns with a timestep too small, and
   under the fault the model bench ended with an error at fs_hot, the transistors' margin trip beyond its
   20 kOhm bracket, which signoff does not count as a catch. Both changes were taken back, so
   ``read_cells`` keeps 0.1 ns and the fault stays on trip_normal; the CPU time stays over the cap and is
   listed as unmet.

Other attempts at the CI's CPU time
   The first clean-clone CI run with the model, the sequencer's benches and the flow took 9466 s user and
   58 s system time (158.7 CPU minutes) against 150: ``read_cells`` 17.1 s a run (305 runs, 87 minutes) and
   the column bench 560 s a corner (47 minutes), both 10 to 15 % above the previous whole run on the same
   machine, whose speed moved by up to 35 % within the hour. Three more attempts followed:

   * ``trtol`` at 30 (``xtrtol`` in the column bench) with ``reltol`` kept at 1e-4 cut a ``read_cells`` run
     by 24 %, but 1 of 120 mismatch runs at ff_hot stopped at the strobe, and the column bench stopped at
     2.8 us at ss_cold, both with a timestep too small. Dropped.
   * ``read_cells`` with its four reads 38 ns apart instead of 50 (ending at 158 ns instead of 200) took
     14.5 % fewer time points at tt but no less CPU time (18.3 s against 17.9 s run for run): the cost
     lies in the switching of each read, not in the quiet time between reads. Dropped.
   * The planted fault of the margin segment was judged on the column's trip_margin row, which reran the
     trip bench at five corners (about 4.4 CPU minutes). It now fails the reference's own margin_leg row,
     whose bench takes about a second a corner.
   * The column bench with a maximum step of 0.3 ns instead of 0.2 ns took about 15 % less at four corners
     but stopped at ss_cold at 2.38 us with a timestep too small, now that three blocks are extracted (the
     schematic had run with 0.3 ns). Dropped.

   * With the blank-margin range, which adds a third pass of 16 reads in 200 ns slots to the column bench,
     a mismatch bench of 65 runs and a third bisection in ``trip`` and the model bench, we looked again at
     where a run's time goes. ngspice's statistics of a ``read_blank_margin`` run at fs_hot give 1469 time
     points for 118 ns of simulated time at its 0.1 ns maximum step, about three Newton iterations each, so
     in the read benches the cost follows the simulated time. A comb of breakpoints every 0.1 ns around each
     read of ``read_cells``, with a 0.5 ns maximum step elsewhere, took 32 s at tt against 20 s, since every
     breakpoint cuts the step further. Dropped. ``read_blank_margin`` at a 0.2 ns maximum step saved 9 %
     (16.4 against 18.0 s). Not taken, for a saving that small.
   * The column bench does not follow its maximum step: at ss_cold it took 915 CPU s at 0.2 ns and 899 s at
     0.3 ns, with 96 bits and 32 leaky flags read at all five corners at 0.3 ns; at 0.4 ns it stopped at
     ss_cold at 4.0 us. ``xtrtol`` at 15 in place of 7 read every bit at all five corners in about 906 s a
     corner, no saving we could measure on a shared machine. Both were dropped, and the bench keeps the
     settings that have run at every corner.
   * ``trtol`` at 15 instead of 7 in ``read_cells`` took a run at ff_hot from 28.1 to 23.0 CPU s and moved no
     differential by 0.01 mV. Every one of the 305 ``read_cells`` runs that the rows name and the 65 of
     ``read_blank_margin`` ran with it, with every row met, so ``read_cells``, ``read_blank_margin``,
     ``strong_cell``, ``trip`` and the model bench's two bisections were given it (in the last three it never
     took effect, see below). The runs are deterministic for a
     given seed, so a clean-clone run repeats them. Across the whole clean-clone CI run of commit aa55aaf,
     though, a ``read_cells`` run took 21.4 s against 21.6 s in the CI of 9091cb1, so the saving did not show
     there, and that run took 259.0 CPU minutes, over the cap (``doc/records/ci_time.txt``).

   The next whole CI run, with the fault moved, took 163.1 CPU minutes: ``read_cells`` 18.1 s a run and the
   column bench 591 s a corner, so the machine's speed moved the total more than the attempts did. The
   budget stands in the pending list.

CPU time brought under the cap
   The clean-clone CI run of commit aa55aaf took 259.0 CPU minutes: ``read_cells`` 109, the column bench 88,
   ``read_blank_margin`` 14, the trip bench and the planted fault that reran it 17, and the model bench with
   its fault 14. ngspice's statistics of a ``read_cells`` run at tt put its time points where the local
   truncation error sets them at reltol 1e-4, in each read, and at the 0.1 ns maximum step between reads.

   * ``read_cells`` now reads every 36 ns instead of 50, with ``rd`` high for 22 ns and each row set 8 ns
     ahead, and stops once the fourth read is sampled and both deselected word lines are below 0.4 V, at the
     latest 100 ns after row 1 is deselected. The reads themselves do not change: at tt the differentials
     moved by less than 0.01 mV and the access time by 0.01 ns. With a 0.2 ns maximum step all 305 runs
     that the rows name ran and met every row, and a run took 12.6 against 18.6 CPU s at tt, two runs side
     by side. With 0.3 ns, 4 of the first 190 runs stopped with a timestep too small at node ``vdd`` during a
     read, reltol 1e-3 stopped 1 of the first 180 (tt, 1.0 V, sample 2, as ``dout`` switched) and 5e-4 1 of
     the first 36 (tt, 1.08 V, sample 10). A change of any one tolerance or bench element let the stopped
     run go on, so the stop is not tied to one part of the circuit, and the bench keeps reltol 1e-4. Reads
     every 32 ns with ``rd`` high for 20 ns stopped 3 of the first 206 runs in the same way (sf_cold,
     1.08 V, samples 4, 20 and 28), so the bench keeps 36 ns.
   * ``read_blank_margin`` at reltol 1e-3 and a 0.2 ns maximum step ran all 65 runs, at 6.1 CPU s a run
     against 13.0, and moved the differentials by about 0.01 mV.
   * The column bench at a 0.3 ns maximum step and reltol 5e-4 read every bit and leaky flag at all five
     corners, in about 760 CPU s a corner against 1033. At reltol 1e-3 it stopped at ff_hot at 2.96 us. A
     clock sent as digital events from a file, without the four breakpoints that the analog clock puts into
     each period, stopped it at ss_cold at 3.2 us (0.3 ns) and 5.0 us (0.4 ns), and was dropped; edges of
     2 ns on the analog clock saved 2 % of the time points.
   * The trip bench and the model bench's two bisections set their tolerances with the option command,
     which every ``reset`` drops when it re-reads the netlist: a reltol added there left every figure
     unchanged to six digits. They had therefore run at ngspice's own tolerances all along, not at the
     read benches'. ``cell_path`` had the same dead line, which is removed: its 53 printed figures at tt
     are identical to ten digits without it. reltol 1e-3 now sits on a ``.option`` line, which each
     ``reset`` re-reads. The margin
     and normal trips did not move at any corner, the blank-margin trip moved by one bisection step at
     ss_cold and fs_hot (370.8 to 380.2 and 343.9 to 352.6 kOhm), and a trip run took 66 to 77 CPU s
     against about 100. The model's errors stay at most 1.46 % (margin) and 1.76 % (blank margin), and the
     planted margin-leg fault still moves the model's margin trip out of its window (15.39 kOhm at fs_hot).
   * The planted dummy-cell fault was judged on trip_normal, which reran the trip bench at five corners
     (8.2 CPU minutes). The new row dummy_cell_leakage holds a dummy cell's idle leakage within 10 % of a
     bitcell's at tt, ff_hot and fs_hot, in an operating point of well under a second; the fault gives
     ratios of 1700 to 216000 there.

   The clean-clone CI run of commit d066c78 took 162.4 CPU minutes (9674 s user, 70 s system), 23.1 minutes
   on 8 cores, with every configuration signed off: ``read_cells`` 12.8 s a run (65.0 minutes), the column
   bench 752 s a corner (62.6 minutes), ``read_blank_margin`` 6.2 s a run, the trip bench 59 s a corner
   (``doc/records/ci_time.txt``). That is within the cap of 190 and still over the target of 150, which
   stays in the pending list.

Open: idd at sf_cold
   The idd bench stops with "timestep too small" at 0.94 us at sf_cold. Its row is judged at tt only, so
   CI does not run it there; the bench has not been mended for that corner yet.

Model and sequencer
-------------------

Sequencer kept reading through a trigger
   Once its reads had started, the sequencer no longer watched ``ready``. A fast VPP edge during the boot
   holds the column off, so every read from then on latched x (in the model) and ``done`` still rose with
   a void word. The sequencer now starts the boot again, with the full wait, when ``ready`` drops before
   ``done``. The case ``ready_drop_in_reads`` of ``sequencer_tb`` (a trigger 5 ns into read 10) gave 69
   failed checks with the former RTL and none now. The column bench never drops ``ready`` during its
   reads, so its figures do not move.

Every read of the model gave x
   The first run of ``sequencer_tb`` failed 950 of its checks, every read returning x. Icarus 13 takes
   ``$isunknown`` of a concatenation (row and margin) as true inside an ``if`` although every bit is known,
   while ``$display`` of the same call prints 0. The model now tests row and margin one at a time.
   An array initialiser for the blank cells did not compile in Icarus either, so the model keeps a
   ``programmed`` flag a cell, which starts at 0 before any initial block runs.

Model bench read both cell-path points at one fuse
   The first model bench run stopped on its own check ("cell path points out of order"): the deck's
   ``if $point = low`` never matched, so both operating points ran at the upper fuse value. The deck now
   loops over a list of fuse values and names the points by their order.
