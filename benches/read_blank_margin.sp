Two blank-margin reads for the mismatch rows: a 200 kOhm cell reads 1, then a 1 uA blank reads 0
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice
.include ../benches/two_reads.spice
.param fuse0_r=200k fuse0_leak=0 fuse1_r=1e12 fuse1_leak=1u
.param blank1=1 blank2=1

.control
* The tolerances of read_cells, but reltol 1e-3 in place of the project's 1e-4, which takes a run about 40 %
* less time and moves the differentials by about 0.01 mV, and ngspice's default trtol in place of 15, with
* which 2 of the 60 mismatch runs stopped at vdd once every leaf cell was extracted. All 65 runs that the
* rows name ran with these.
option abstol=1e-10 vntol=1e-5 chgtol=5e-14 reltol=1e-3
save v(vdd) v(rd) v(dout) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl)
tran 0.2n 118n 0 0.2n uic

meas tran supply_level find v(vdd) at=10n
let half = 0.5 * supply_level

* data just before each rd falls; the first read is a 1, the second a 0
meas tran data1 find v(dout) at=56n
meas tran data2 find v(dout) at=114n
let misreads_blank_margin = (data1 lt half) + (data2 gt half)

* bitline differential 0.5 ns before each strobe, as in read_cells
let bitline_diff = v(xcolumn.bl) - v(xcolumn.rbl)
meas tran sense1 when v(xcolumn.sae)=half rise=1 td=22n
meas tran sense2 when v(xcolumn.sae)=half rise=1 td=80n
let probe = sense1 - 0.5n
meas tran diff_cell find bitline_diff at=$&probe
let probe = sense2 - 0.5n
meas tran diff_blank find bitline_diff at=$&probe
let diff_cell_mv = 1000 * diff_cell
let diff_blank_mv = 1000 * diff_blank

* access: rd to dout at vdd/2, the slower read; a read whose dout never moves keeps the 100 ns placeholder
let access1 = 100n
let access2 = 100n
let strobe1 = 100n
meas tran access1 trig v(rd) val=half rise=1 targ v(dout) val=half rise=1 td=22n
meas tran access2 trig v(rd) val=half rise=2 targ v(dout) val=half fall=1 td=80n
meas tran strobe1 trig v(rd) val=half rise=1 targ v(xcolumn.sae) val=half rise=1 td=22n
let t_access_ns = 1e9 * access1
if access2 gt access1
  let t_access_ns = 1e9 * access2
end
let t_sae_ns = 1e9 * strobe1

print misreads_blank_margin diff_cell_mv diff_blank_mv t_access_ns t_sae_ns
.endc
.end
