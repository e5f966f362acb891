# bisense-otp-reader

bisense-otp-reader is the read and program path of a 16-bit anti-fuse OTP column on IHP SG13G2. An
optical-link transceiver loads its laser-driver and equalizer trim from it at power-up. Each bit is read
as a current and compared with a replica of its own read path in which an rppd leg stands in for the fuse,
so the decision is a resistance comparison that holds over supply, temperature and transistor corner. A
pin selects the normal range (a leg of about 95 kOhm, for boot loading) or the margin range (about
10 kOhm, which exposes weakly programmed bits), and a second pin selects the blank-margin range (about
350 kOhm, made by a 3 to 1 ratio of the bitline loads on the normal leg), which exposes blanks that an ESD
event or a program disturb has partly broken down. The VPP path follows Circuit D of "ESD Avoiding Circuits
for Solving OTP Memory Falsely Programmed Issues" (Section III): a gate-driven clamp whose RC trigger
also shuts the VPP switch and the access gates, so a fast edge on VPP never reaches the cells while a
program ramp of 20 us or more passes.

Circuits are hand-written ngspice subcircuits in `cells/`, one block a file. Every one of the twelve leaf
cells is also drawn, by the scripts in `layout/`: the sense amplifier, precharge, reference, VPP clamp, VPP
switch, word-line shifter, the cell's two devices (`bitcell`), the row gate, the reference select (which
places the drawn row gate twice), the read timer, the wlb boost and the dummy bitline. Every bench of the
column simulates their extracted netlists, and the only estimates left in the column are the wire loads of
the top-level wiring between cells (15 fF on each bitline). The boot sequencer is
SystemVerilog in `rtl/`, and `model/` holds a real-number model of the column in SystemVerilog, whose
parameters come from block simulations at the corner being judged. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 vpp pad ──┬──────────────┬───────────────────────────────┐
           │              │                               │
     ┌─────┴─────┐  ┌─────┴──────┐ vpp_col  ┌─────────────┴─────────────┐
     │ vpp_clamp │  │ vpp_switch ├──────────┤ wl_shifter x16 (rows)     ├── wlp0..15 ── fuse ── fa0..15
     │ RC trigger├──┤ P4/N4,     │          │ wl_shifter (reference)    │                         │
     │ clamp     │  │ overrides  │          └─────────────┬─────────────┘                         │
     └───────────┘  └──┬─────┬───┘                  ref_top                          bitcell x16 (hv, lv)
          trig_b,      │ready│wle                       │                                        │
          trig_fast    │     │               ┌──────────┴──────────┐                             │
                       │  ┌──┴─────────┐     │ reference           │      rbl   ┌────────────┐    │ bl
             en ───────┘  │ read_timer ├─────┤ 95k / 10k rppd legs ├───────────┤ sense_amp  ├────┤
             rd ──────────┤            │     │ loads, dummy rbl    │           │ latch, dout│    │
           pgm, prog ─────┤            │     └─────────────────────┘           └─────┬──────┘    │
                          └──┬──────┬──┘     ┌─────────────┐  ┌──────────────┐      │       row_gate x16
                             │      └────────┤ wlb_boost   │  │ precharge,   ├──────┴─ bl, rbl
                             │       wlb     │ cmim        │  │ prog driver  │
                             └───────────────┴─────────────┘  └──────────────┘
```

## Results

The figures below come from the whole CI run on a clean clone of commit 2e357a4 (`make test`, which runs
every row at every corner it names, with the mismatch samples), in which all thirteen configurations ended
`SIGNOFF PASS` and the run exited 0. Every leaf cell of the column is its extracted layout in every bench
(Magic, capacitance only, fingers merged by `make merged`). signoff labels the column bench's rows "on the
schematic" because that bench drives the column's inputs through the kit's standard-cell inverters, which
it simulates from their SPICE netlists. The cells' own rows are extracted throughout. That run took
201.4 CPU minutes on 8 cores, over the project's cap of 190 and its target of 150; `read_cells` took
15.2 CPU s a run there, against 12.8 s in the run of commit d066c78, and its tt run, rerun alone afterwards,
took 15.1 s (`doc/records/ci_time.txt`). The CPU time is the first open item. Later commits change documents, records
and the pending list, and let the dummy bitline draw its cells with the bitcell's own device routine; both
layouts and their extracted netlists are unchanged, the two dummy-bitline faults still apply, and the
bitcell and dummy-bitline configurations still sign off, but CI was not rerun on that commit.

| Row or budget | Limit | tt | Worst of the five corners |
|---|---|---|---|
| read_tt / read_corners: bits correct, two patterns, both ranges | 96 | 96 | 96 at every corner |
| misread_normal, misread_margin (30 samples, five corners, 1.08 V) | 0 | 0 | 0 in all 300 runs; no run failed |
| misread_low_supply, stretch (30 samples, five corners, 1.0 V) | 0 | | not measured: 3 of 150 runs stopped (ff_hot samples 14 and 17, sf_cold sample 22); 0 in the other 147 |
| bl_diff_mean at ss_cold (mV); goal mean minus 5 sigma | above 0 | | mean 32.16, sigma 0.26, goal 30.85 |
| access_time (ns) | at most 20 | 10.43 | 13.85 (ss_cold) |
| trip_margin (kOhm) | 8 to 13 | 10.59 | 9.58 (ff_hot, sf_cold), 11.86 (fs_hot) |
| trip_normal (kOhm) | 60 to 150 | 95.7 | 82.7 (sf_cold), 107.3 (fs_hot) |
| pulse_cell_current (uA), VDD 0 / 0.33 / 0.7 V | below 1 | 0.042 / 0.042 / 0.112 | 0.112 at 0.7 V (tt) |
| program_drop (mV) at 4 mA | below 150 | 68.4 | 88.0 (fs_hot); about 93 with P4's wiring, estimated by hand |
| program_switch_current (uA) | at most 500 | 0.137 | 0.179 (ff_hot); about 0.1 of each is the bench's node shunts |
| read_current (uA), one read every 100 ns | at most 80 | 28.3 | tt only |
| trip_margin_narrow, stretch (kOhm) | 9 to 11 | 10.59 | missed: 11.17 (ss_cold), 11.86 (fs_hot) |
| read_window_after_latch (ns), project's own | at least 1 | 3.09 | 2.40 (ff_hot) |
| word_line_release (ns), project's own | at most 100 | 39.1 | 70.8 (ss_cold) |
| word_line_release_mismatch (ns), 30 samples at ss_cold, 1.08 V, own | at most 100 | | 78.8 (sample 18) |
| cell_current_monotonic, project's own | 1 | 1 | 1 at every corner |
| dummy_cell_leakage: a dummy cell's idle leakage against a bitcell's, own (tt, ff_hot, fs_hot) | 0.9 to 1.1 | 1.0001 | 1.0001 (tt); 1.0000 at ff_hot and fs_hot |
| model_margin_trip: model's margin trip against the transistors' (%) | at most 10 | 0.56 | 1.46 (sf_cold) |
| model_margin_window, project's own: the model's margin trip (kOhm) | 8 to 13 | 10.58 | 9.46 (sf_cold), 11.77 (fs_hot) |
| trip_blank_margin (kOhm), own | 250 to 600 | 335.4 | 300.7 (ff_hot, sf_cold), 406.0 (ss_cold) |
| misread_blank_margin (30 samples at fs_hot and sf_cold, 1.08 V), own | 0 | | 0 in all 60 runs |
| access_time_blank_margin (ns), own | at most 40 | 23.6 | 29.9 (ss_cold) |
| strong_cell_reads: a 1 kOhm cell in this range, then a normal-range blank, own | 2 | 2 | 2 at every corner |
| leaky_correct: the column bench's 32 leaky flags, own | 32 | 32 | 32 at every corner |
| model_blank_margin_trip (%), own | at most 10 | 0.46 | 1.23 (sf_cold) |
| clamp_off_enable_toggle: clamp gate with en toggled in program mode (V), own | at most 0.3 | 0.012 | 0.135 (ff_hot) |
| sequencer_bench: failed checks of `sequencer_tb` (39,295 checks) | 0 | 0 | runs once |
| sequencer_reset: unknown output bits after reset (138 checked) | 0 | 0 | runs once |
| sequencer_route: violations after detailed routing | 0 | 0 | runs once |
| sequencer_setup / sequencer_hold (ns), slow and fast Liberty, 5 % derate | at least 0 | 5.29 / 0.0998 | runs once |

The drawn cells' own configurations run at tt, ss_cold and ff_hot, and some at a corner of their own
(precharge ss_hot, VPP switch fs_hot, word-line shifter sf_cold), on their extracted netlists (clean-clone
CI run of commit 2e357a4; the seven cells drawn first give the same figures as in the run of d066c78):

| Cell | Area (um2) | Wiring (fF) | Row | Limit | Figures |
|---|---|---|---|---|---|
| sense_amp | 317.7 | 42.4 | sense_offset_3sigma, 30 samples (mV) | at most 20 | 12.3 (ff_hot) |
| | | | sense_offset_mean, 30 samples (mV) | -5 to 5 | -0.17 (ss_cold) |
| precharge | 117.7 | 10.6 | release_residue (mV) | at most 5 | 4.54 (ss_hot) |
| | | | release_imbalance / program_hold (mV) | 1 / 50 | 0.030 / 23.6 (ss_hot) |
| reference | 1152.2 | 77.8 | normal_leg_match, margin_leg_match (%) | -3 to 3 | below 0.001 |
| | | | margin_leg / normal_leg, own (kOhm) | 8 to 13 / 60 to 150 | 9.64 to 11.48 / 85.4 to 101.7 |
| | | | normal_leg_drawn / margin_leg_drawn at tt, own (kOhm) | 91.5 to 95.3 / 10.33 to 10.76 | 93.39 / 10.55 |
| | | | blank_load_ratio, own: bl's blank-margin load over rbl's | 2.94 to 3.06 | 2.967 (ff_hot) to 3.000 |
| vpp_clamp | 3110 | 120.7 | trigger_time_constant (us) | 0.8 to 1.3 | 1.027 / 1.224 / 0.852 (tt / ss_cold / ff_hot) |
| vpp_switch | 1807 | 178.1 | p4_resistance at 4 mA (Ohm) | at most 30 | 17.1 (tt) to 21.99 (fs_hot) |
| wl_shifter | 174.1 | 13.3 | deselect_time in read mode (ns) | at most 95 | 68.6 (ss_cold) |
| bitcell | 14.2 | 2.2 | cell_path at 30 kOhm, wlb boosted (kOhm) | at most 5 | 1.43 to 1.55 |
| | | | strong_cell_path at 1 kOhm, wlb at 2.04 V, own (kOhm) | at most 3.8 | 2.86 to 3.29 |
| row_gate | 22.8 | 3.0 | wl_rise / wl_fall, wl_on to wl (ps) | at most 200 | 170.7 / 169.8 (ss_cold) |
| reference_select | 107.3 | 13.7 | range_decode (cases) / select_rise / select_fall (ps) | 4 / 200 / 200 | 4 / 177.1 / 170.6 (ss_cold) |
| read_timer | 1049.5 | 71.8 | rd_to_sae, normal range (ns) | 6 to 12 | 9.05 / 11.89 / 7.39 (tt / ss_cold / ff_hot) |
| wlb_boost | 660.7 | 33.7 | wlb_boost_ratio, wlb over vdd 8 ns after boost | at least 1.8 | 1.846 (ff_hot) to 1.880 |
| dummy_bitline | 198.4 | 27.2 | rbl_load_ratio, rbl over bl on 14 drawn cells | 0.95 to 1.05 | 0.9991 to 0.9999 |

Wiring capacitance of the nets that matter, from `signoff extract`: `trig_b` 17.5 fF and the clamp gate
29.6 fF in the clamp (45 fF more sit on the trigger resistor's body); `vpp` 112.5, `vpp_col` 99.8 and `pg`
51.2 fF in the switch; `x` 5.68, `y` 1.16 and `out` 4.19 fF in the shifter; `bl` 0.94 fF in the cell; in the
sense amplifier `bl` 6.38, `rbl` 6.33, `x_bl` 5.53 and `x_rbl` 5.48 fF; `dly` 8.49 and `end` 5.59 fF in the
read timer; `rbl` 13.0 fF in the dummy bitline against 14 times 0.94 fF on `bl` in the cells. In the timer's
own bench `rd` to `sae` is 22.24 / 28.02 / 18.26 ns in the blank-margin range, and the drawn boost holds
`wlb` at 2.238 / 2.031 / 2.437 V 8 ns after `boost` (tt / ss_cold / ff_hot). The column's area is
14,695 um2: 12,246 um2 of drawn cells and a 20 % allowance of 2,449 um2 for the top-level wiring between
them (`make area`, datasheet section "Area"). The crossings of the specified ranges, the trip spread under mismatch and the offset's
causes are recorded outside CI in `doc/records/crossings.txt`, `trip_spread.txt` and `offset_causes.txt`.
The pictures are made by `make plots`:

| Sense amplifier | Precharge | Reference | VPP clamp |
|---|---|---|---|
| ![sense amplifier](doc/images/sense_amp_layout.png) | ![precharge](doc/images/precharge_layout.png) | ![reference](doc/images/reference_layout.png) | ![VPP clamp](doc/images/vpp_clamp_layout.png) |

| VPP switch | Word-line shifter | Cell |
|---|---|---|
| ![VPP switch](doc/images/vpp_switch_layout.png) | ![word-line shifter](doc/images/wl_shifter_layout.png) | ![cell](doc/images/bitcell_layout.png) |

| Row gate | Reference select | Read timer |
|---|---|---|
| ![row gate](doc/images/row_gate_layout.png) | ![reference select](doc/images/reference_select_layout.png) | ![read timer](doc/images/read_timer_layout.png) |

| wlb boost | Dummy bitline |
|---|---|
| ![wlb boost](doc/images/wlb_boost_layout.png) | ![dummy bitline](doc/images/dummy_bitline_layout.png) |

The rows that are not met are listed in `signoff/pending`, which `make test` prints: three CPU budgets of
the project (the whole CI run, at 201.4 CPU minutes over both its cap of 190 and its target of 150, the
column bench and a `read_cells` run), each with its attempts recorded in `doc/design_notes.rst`; the three
`read_cells` runs at 1.0 V that stop, which leave the stretch row misread_low_supply unmeasured; and one
tool item on what LVS compares of a resistor.

## Model and sequencer

The real-number model (`model/otp_column_model.sv`) reads a bit as its equations say. A programmed cell
carries I = V_drive / (R_path + R_fuse) and a blank one its leakage, 1 uA tanh(V / 0.1 V). Each bitline sits
at its current times its load, and the latch gives 1 when V(bl) - V(rbl) exceeds its offset. In the
blank-margin range the bitline loads differ, so V(bl) - V(rbl) = R_bl (I_cell - I_ref / k), with k the ratio
of the two loads. The drive, path and load of each range come from the cell path with its word-line
shifter, the reference current and the rbl load from the reference alone, and the offset from a sweep of the
sense amplifier's input, all simulated at the corner being judged by the model bench (`benches/model/`).
The blank-margin offset is taken on the real bitline blocks, because the latch's kickback into the
unequal loads is part of it. The model finds its trips by bisection on the fuse resistance, and the bench
compares the margin and blank-margin trips with bisections on the whole column. The figures below come from
the model bench in the clean-clone CI run of commit 2e357a4 (the model, and the transistors with every leaf
cell extracted):

| Corner | Model margin trip (kOhm) | Transistors' (kOhm) | Error (%) | Model blank-margin trip (kOhm) | Transistors' (kOhm) | Error (%) | Model normal trip (kOhm) |
|---|---|---|---|---|---|---|---|
| tt | 10.581 | 10.522 | 0.56 | 333.85 | 335.39 | 0.46 | 94.54 |
| ss_cold | 11.591 | 11.486 | 0.92 | 385.87 | 389.86 | 1.02 | 104.20 |
| ff_hot | 9.654 | 9.640 | 0.15 | 288.91 | 288.52 | 0.13 | 86.08 |
| sf_cold | 9.456 | 9.320 | 1.46 | 307.24 | 311.07 | 1.23 | 84.58 |
| fs_hot | 11.774 | 11.826 | 0.44 | 354.81 | 352.64 | 0.62 | 105.28 |

The boot sequencer (`rtl/otp_sequencer.sv`) is checked by `tb/sequencer_tb.sv` around the model, with the
model's parameters at tt (`model/typical.params`, written by `make model-params`). Its cases are the column
bench's two patterns, all zeros, all ones, both alternating words, a weak bit in each position, a leaky
bit in each position, a bit that is both weak and leaky, `ready` late, `ready` dropping during the wait,
during the reads and during the blank-margin pass, reset during a read of each pass, and a second boot
after `done`. `tb/sequencer_reset.sv` checks every output bit for X and Z during and after reset. `flow/run.sh`
takes the sequencer through the kit's stock OpenROAD flow on sg13g2_stdcell at 50 MHz, with the slow and
fast Liberty corners and a 5 % derate, and reads its figures from the flow's reports.

Seven planted faults are run by CI; the figures under each come from the clean-clone CI run of commit
2e357a4. `enable_hold_removed` leaves the weak pull-up of the access-gate enable always on, in the switch's
schematic and layout alike, and fails pulse_cell_current (up to 3.92 uA, ff_hot with vdd held at 0.7 V).
`margin_leg_long` sizes the margin leg 30 % long in schematic and layout and moves the model's own margin
trip to 12.29 to 15.39 kOhm over the five corners, outside model_margin_window at three of them.
`dummy_access_on` puts a dummy cell's access gate on vdd, in the dummy bitline's schematic and layout alike,
so the dummy conducts, and fails dummy_cell_leakage (ratios of 1700 to 216,000). `margin_segment_long` draws
the margin segments 30 % long in the layout only and fails the reference's margin_leg and margin_leg_drawn
rows, `input_pair_drain_crossed` fails the sense amplifier's LVS, `dummy_drain_off_rbl` leaves one dummy
cell's drain off `rbl` in the layout and fails the dummy bitline's LVS, and `weak_bits_and` takes
`weak_bits` as data AND the margin read, which `sequencer_tb` counts as 740 failed checks.

## Running it

The project runs on a machine of its kind, which carries ngspice 45 with the d_cosim Icarus support,
Icarus Verilog 13, the IHP SG13G2 kit in `$PDK_ROOT`, the stock OpenROAD flow scripts in `$FLOW_HOME`
with Yosys (its built-in `read_slang` reads the SystemVerilog) and OpenROAD, a Python with the `klayout`
module in `$PYTHON_EXE`, and the `signoff` command. Icarus runs the model, its bench and the sequencer's
benches; the flow scripts run the sequencer's layout. `.ci/run` adds what a fresh machine may lack with
these two commands:

```
apt-get install -y make iverilog ngspice patch
python3 -m pip install pytest matplotlib klayout
```

| Command | What it does |
|---|---|
| `make column` | the main job: the whole column and its sequencer at tt, and a table of the bits read against the bits written |
| `make test` | the tests: unit tests of the bench measurements, the open items, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the twelve leaf cells into `build/layout/` |
| `make merged` | extracts each drawn cell and writes its netlist with each device's fingers merged, which the column's benches simulate |
| `make model` | the model bench at one corner (`CORNER=ss_cold`, default tt): block runs, the model's trips, the transistors' margin trip |
| `make model-params` | rewrites `model/typical.params`, the model's parameters at tt for the sequencer's bench |
| `make sequencer` | `sequencer_tb` and `sequencer_reset` in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, in `build/flow` |
| `make power-up` | the power-up current with VPP tied to VDD at the five corners (record in `doc/records/power_up.txt`) |
| `make area` | the areas of the drawn cells, and of the whole column with its wiring allowance |
| `make plots` | the pictures of the drawn blocks, and the datasheet's plots from the output of a whole `make test` in `build/signoff` |
| `make crossings` | the shortest benches at the crossings of the specified ranges, outside CI (record in `doc/records/crossings.txt`) |
| `make trip-spread` | both trips with 30 mismatch samples at sf_cold and fs_hot, outside CI (`JOBS=N` runs N at once; record in `doc/records/trip_spread.txt`) |
| `make offset-causes` | the sense amplifier's offset, 100 samples at tt, on four netlists that separate its causes, outside CI (record in `doc/records/offset_causes.txt`) |

`signoff` is the project's sign-off tool and must be installed; the project does not write or wrap its
checks. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

The column bench's sequencers wait 20 clocks after `ready` rather than the product's 200
(`WAIT_CYCLES`), which keeps the run short; the power-up case, with `ready` held low by the trigger,
is unchanged.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | | 1.08 to 1.32 V, -40 to 105 C |
| vpp | pad | | tied to vdd for reads, 3.3 V for programming |
| en | in | vdd | column enabled (VPP switch on) |
| ready | out | vdd | low while the trigger holds the column off |
| row0 to row15 | in | vdd | one-hot row select |
| rd | in | vdd | read strobe, a rising edge starts a read |
| margin | in | vdd | 1 selects the margin range |
| blank_margin | in | vdd | 1 selects the blank-margin range, whatever `margin` is |
| pgm, prog | in | vdd | program mode, and the program pulse (access gate on, bl grounded) |
| dout | out | vdd | latched read data, 1 = programmed |
| wlp0 to wlp15, fa0 to fa15 | analog | | fuse terminals, for the bench anti-fuse model |

The sequencer's weak-bit output is named `weak_bits`, because `weak` is a keyword of SystemVerilog; its
leaky-bit output is `leaky_bits`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, and the top `otp_column.spice` |
| `layout/` | the drawing scripts of the twelve leaf cells, their shared helpers, the picture script, the column's area, the finger merger of extracted netlists and the writer of a schematic with extracted wiring |
| `benches/` | ngspice benches, the anti-fuse bench model, the sequencer's co-simulation shell, the measurement of the column bench, and the model bench with its block decks |
| `rtl/` | the boot sequencer |
| `model/` | the real-number model of the column, its trip printer and its parameters at tt |
| `tb/` | the sequencer's testbench around the model and its reset test |
| `flow/` | the sequencer's configuration, constraints, hooks and script for the stock OpenROAD flow |
| `signoff/` | the column's configuration, the copy of the locked limits, one configuration per drawn block, the list of open items, and the configurations run by hand: crossings, the trip spread and the offset's causes |
| `doc/` | the datasheet, the design review table, the design notes, recorded runs, the pictures and their script |
| `tests/` | unit tests of the measurements with their cases, and the planted faults |
