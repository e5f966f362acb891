Strong cell in the blank-margin range: a 1 kOhm cell reads 1, then a 1 uA blank reads 0 in the normal range
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice
.include ../benches/two_reads.spice
.param fuse0_r=1k fuse0_leak=0 fuse1_r=1e12 fuse1_leak=1u
.param blank1=1 blank2=0

.control
* the tolerances of read_cells, with a 0.1 ns maximum step
option abstol=1e-10 vntol=1e-5 chgtol=5e-14 trtol=15
save v(vdd) v(dout) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl)
tran 0.2n 118n 0 0.1n uic

meas tran supply_level find v(vdd) at=10n
let half = 0.5 * supply_level

* The strong cell lifts bl to about 0.6 V across the blank-margin load, so the normal-range read after it
* shows whether the precharge has cleared that charge.
meas tran data1 find v(dout) at=56n
meas tran data2 find v(dout) at=114n
let strong_reads_correct = (data1 gt half) + (data2 lt half)
meas tran bl_peak_v max v(xcolumn.bl) from=22n to=57n
let bitline_diff = v(xcolumn.bl) - v(xcolumn.rbl)
meas tran sense2 when v(xcolumn.sae)=half rise=1 td=80n
let probe = sense2 - 0.5n
meas tran diff_next find bitline_diff at=$&probe
let diff_next_blank_mv = 1000 * diff_next

print strong_reads_correct bl_peak_v diff_next_blank_mv
.endc
.end
