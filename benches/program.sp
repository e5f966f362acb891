OTP column in program mode: VPP ramp to 3.3 V, 4 mA load on vpp_col, prog low then high
.include ../cells/otp_column.spice
.include antifuse.spice

* VDD, and the VDD-level inputs: en, pgm and row0 high, the rest low
vhold hold 0 {vdd}
rsupply hold vdd 10

* Decoupling of the supply, as the chip has beside the column, and node shunts of 10 GOhm in place of the
* project's 1 TOhm. Without both the ramp stopped at ss_cold or at ff, 105 C and 1.08 V with a timestep too
* small near 5.5 to 6.1 us, where the pad passes 0.8 V and the pad-supplied inverters start to switch.
* The shunts add about 0.1 uA to switch_current_ua.
cdecouple vdd 0 10p
.option rshunt=1e10
ren hold en 1k
rpgm hold pgm 1k
rrow0 hold row0 1k
rrow1 row1 0 1k
rrow2 row2 0 1k
rrow3 row3 0 1k
rrow4 row4 0 1k
rrow5 row5 0 1k
rrow6 row6 0 1k
rrow7 row7 0 1k
rrow8 row8 0 1k
rrow9 row9 0 1k
rrow10 row10 0 1k
rrow11 row11 0 1k
rrow12 row12 0 1k
rrow13 row13 0 1k
rrow14 row14 0 1k
rrow15 row15 0 1k
rrd rd 0 1k
rmargin margin 0 1k
rblank_margin blank_margin 0 1k
vprog prog_source 0 pwl(0 0 24u 0 24.001u {vdd})
rprog prog_source prog 1k

* VPP ramp of 20 us
vpad pad 0 pwl(0 0 1u 0 21u {vpp})
rpad pad vpp 0.5

xcolumn vdd 0 vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13
+ row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10 wlp11
+ wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15
+ otp_column

* program load on the column's VPP node, 4 mA once vpp_col is above a few hundred mV
vload_sense xcolumn.vpp_col load 0
bload load 0 i=4m*tanh(v(load)/0.1)

* row 0 holds a programmed cell, so that its current with prog low shows whether prog gates it
vsense0 wlp0 top0 0
xfuse0 top0 fa0 antifuse r=5k
vsense1 wlp1 top1 0
xfuse1 top1 fa1 antifuse r=1e12 leak=1u
vsense2 wlp2 top2 0
xfuse2 top2 fa2 antifuse r=1e12 leak=1u
vsense3 wlp3 top3 0
xfuse3 top3 fa3 antifuse r=1e12 leak=1u
vsense4 wlp4 top4 0
xfuse4 top4 fa4 antifuse r=1e12 leak=1u
vsense5 wlp5 top5 0
xfuse5 top5 fa5 antifuse r=1e12 leak=1u
vsense6 wlp6 top6 0
xfuse6 top6 fa6 antifuse r=1e12 leak=1u
vsense7 wlp7 top7 0
xfuse7 top7 fa7 antifuse r=1e12 leak=1u
vsense8 wlp8 top8 0
xfuse8 top8 fa8 antifuse r=1e12 leak=1u
vsense9 wlp9 top9 0
xfuse9 top9 fa9 antifuse r=1e12 leak=1u
vsense10 wlp10 top10 0
xfuse10 top10 fa10 antifuse r=1e12 leak=1u
vsense11 wlp11 top11 0
xfuse11 top11 fa11 antifuse r=1e12 leak=1u
vsense12 wlp12 top12 0
xfuse12 top12 fa12 antifuse r=1e12 leak=1u
vsense13 wlp13 top13 0
xfuse13 top13 fa13 antifuse r=1e12 leak=1u
vsense14 wlp14 top14 0
xfuse14 top14 fa14 antifuse r=1e12 leak=1u
vsense15 wlp15 top15 0
xfuse15 top15 fa15 antifuse r=1e12 leak=1u

.control
* Currents below 0.1 nA and charges below 0.1 fC do not hold the step back, as in the read benches. With
* the drawn switch the ramp stopped again at ss_cold near 6.2 us, where unsettled falls and wle and ready rise.
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save vpp xcolumn.vpp_col xcolumn.trig_b i(vpad) i(vload_sense) i(vsense0) i(vsense1) i(vsense2)
+ i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10)
+ i(vsense11) i(vsense12) i(vsense13) i(vsense14) i(vsense15)
* a 0.5 ns first step; with the default 10 ns one the ramp stopped at ss_cold near 6 us
tran 0.5n 27u 0 10n

* prog low, VPP settled
meas tran pad_current find i(vpad) at=23.9u
meas tran load_current find i(vload_sense) at=23.9u
meas tran vpp_low find v(vpp) at=23.9u
meas tran vpp_col_low find v(xcolumn.vpp_col) at=23.9u
meas tran fuse_low find i(vsense0) at=23.9u
let cell_sum = abs(i(vsense0)) + abs(i(vsense1)) + abs(i(vsense2)) + abs(i(vsense3)) + abs(i(vsense4))
let cell_sum = cell_sum + abs(i(vsense5)) + abs(i(vsense6)) + abs(i(vsense7)) + abs(i(vsense8)) + abs(i(vsense9))
let cell_sum = cell_sum + abs(i(vsense10)) + abs(i(vsense11)) + abs(i(vsense12)) + abs(i(vsense13)) + abs(i(vsense14))
let cell_sum = cell_sum + abs(i(vsense15))
meas tran cells_low find cell_sum at=23.9u
let vpp_drop_mv = (vpp_low - vpp_col_low) * 1e3
let switch_current_ua = (-pad_current - load_current) * 1e6
let fuse_current_prog_low_ua = abs(fuse_low) * 1e6

* P4's resistance: N4 has no gate drive with vpp_col near the pad, so P4 carries the load and the cells
let p4_ohm = (vpp_low - vpp_col_low) / (load_current + cells_low)

* prog high
meas tran fuse_high find i(vsense0) at=26.9u
let fuse_current_prog_high_ua = abs(fuse_high) * 1e6

* trigger lag on the ramp; for a ramp much longer than the trigger, lag over slope is its time constant
let lag = v(vpp) - v(xcolumn.trig_b)
meas tran trig_lag_v max lag from=1u to=21u
meas tran lag_end find lag at=21u
meas tran vpp_end find v(vpp) at=21u
let trig_tau_us = lag_end / (vpp_end / 20u) * 1e6

print vpp_drop_mv switch_current_ua p4_ohm fuse_current_prog_low_ua fuse_current_prog_high_ua
print trig_lag_v trig_tau_us
.endc
.end
