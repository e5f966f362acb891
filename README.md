# bisense-otp-reader

bisense-otp-reader is the read and program path of a 16-bit anti-fuse OTP column on IHP SG13G2. An
optical-link transceiver loads its laser-driver and equalizer trim from it at power-up. Each bit is read
as a current and compared with a replica of its own read path in which an rppd leg stands in for the fuse,
so the decision is a resistance comparison that holds over supply, temperature and transistor corner. A
pin selects the normal range (a leg of about 95 kOhm, for boot loading) or the margin range (about
10 kOhm, which exposes weakly programmed bits). The VPP path follows Circuit D of "ESD Avoiding Circuits
for Solving OTP Memory Falsely Programmed Issues" (Section III): a gate-driven clamp whose RC trigger
also shuts the VPP switch and the access gates, so a fast edge on VPP never reaches the cells while a
program ramp of 20 us or more passes.

Circuits are hand-written ngspice subcircuits in `cells/`, one block a file; the boot sequencer is
SystemVerilog in `rtl/`.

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

Every figure below comes from the schematic (no layout is drawn yet), from the `signoff sim` command named
beside it or from `make test`, which runs every row at every corner it names, with the mismatch samples.

| Row or budget | Limit | Figure at tt | Worst corner run | Run |
|---|---|---|---|---|
| read_tt / read_corners: bits correct, two patterns, both ranges | 96 | 96 | 96 at all five corners | `signoff sim signoff/otp_column.toml column --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` |
| misread_normal, misread_margin (30 samples, five corners, 1.08 V) | 0 | 0 | 0 in every run that completed; 8 of 150 runs stop at their operating point (pending) | `make test` |
| bl_diff_mean at ss_cold (mV); goal mean minus 5 sigma | above 0 | 45.9 (one run at tt) | 32.1, sigma 0.27, goal 30.8 | `make test` |
| trip_margin (kOhm) | 8 to 13 | 10.01 | 8.79 (sf_cold), 11.08 (fs_hot) | `signoff sim signoff/otp_column.toml trip --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` |
| trip_normal (kOhm) | 60 to 150 | 95.1 | 86.0 (sf_cold), 105.9 (ss_cold, fs_hot) | same |
| access time (ns) | at most 20 | 10.2 | 13.5 (ss_cold); 15.8 at 1.0 V | `make test` |
| pulse cell current (uA), VDD 0 / 0.33 / 0.7 V | below 1 | 0.030 / 0.029 / 0.079 | 0.088 at 0.7 V (ss_cold) | `signoff sim signoff/otp_column.toml pulse --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0,0.33,0.7` |
| program drop (mV) at 4 mA | below 150 | 68.4 | 88.0 (fs_hot) | `signoff sim signoff/otp_column.toml program --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` |
| switch current from VPP (uA) | at most 500 | 0.032 | 0.078 (ff_hot) | same |
| read current (uA), one read every 100 ns | at most 80 | 25.3 | tt only | `signoff sim signoff/otp_column.toml idd --corner tt` |
| trip_margin_narrow, stretch (kOhm) | 9 to 11 | 10.01 | missed: 8.79 (sf_cold), 11.08 (fs_hot) | trip, as above |

The rows that are not met, or not built yet, are listed in `signoff/pending`, which `make test` prints.

## Running it

On a fresh machine of the project's kind (ngspice 45 with the d_cosim Icarus support, Icarus Verilog, the
IHP SG13G2 kit in `$PDK_ROOT`, a Python with the `klayout` module in `$PYTHON_EXE` and the `signoff`
command):

| Command | What it does |
|---|---|
| `make column` | the main job: the whole column and its sequencer at tt, and a table of the bits read against the bits written |
| `make test` | the tests: unit tests of the bench measurements, the open items, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the sense amplifier, precharge and reference into `build/layout/` |
| `make plots` | the pictures of the drawn blocks in `doc/images/` |
| `make crossings` | the shortest benches at the crossings of the specified ranges, outside CI (record in `doc/records/crossings.txt`) |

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
| pgm, prog | in | vdd | program mode, and the program pulse (access gate on, bl grounded) |
| dout | out | vdd | latched read data, 1 = programmed |
| wlp0 to wlp15, fa0 to fa15 | analog | | fuse terminals, for the bench anti-fuse model |

The sequencer's weak-bit output is named `weak_bits`, because `weak` is a keyword of SystemVerilog.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, and the top `otp_column.spice` |
| `layout/` | the drawing scripts of the three drawn blocks, their shared helpers and the picture script |
| `benches/` | ngspice benches, the anti-fuse bench model, the sequencer's co-simulation shell and the measurement of the column bench |
| `rtl/` | the boot sequencer |
| `signoff/` | the column's configuration, the copy of the locked limits, one configuration per drawn block, the list of open items, and the crossing configurations run by hand |
| `doc/` | the design review table, the design notes, recorded runs and the layout pictures |
| `tests/` | unit tests of the measurements with their cases, and the planted faults |
