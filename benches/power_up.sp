Power-up current of one column with VPP tied to VDD, supplies ramped together in 100 ns
.include ../cells/otp_column.spice
.include antifuse.spice

* supplies from zero, VPP tied to VDD; the pad current is the sum of both
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1

* column idle: every input held low through 1 kOhm
renable en 0 1k
rread rd 0 1k
rmargin margin 0 1k
rblank_margin blank_margin 0 1k
rpgm pgm 0 1k
rprog prog 0 1k
rrow0 row0 0 1k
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

xcolumn vdd 0 vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12
+ row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10
+ wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14
+ fa15 otp_column
cdout dout 0 5f

* checkerboard of 30 kOhm cells and blanks
xfuse0 wlp0 fa0 antifuse r=30k
xfuse1 wlp1 fa1 antifuse r=1e12 leak=1u
xfuse2 wlp2 fa2 antifuse r=30k
xfuse3 wlp3 fa3 antifuse r=1e12 leak=1u
xfuse4 wlp4 fa4 antifuse r=30k
xfuse5 wlp5 fa5 antifuse r=1e12 leak=1u
xfuse6 wlp6 fa6 antifuse r=30k
xfuse7 wlp7 fa7 antifuse r=1e12 leak=1u
xfuse8 wlp8 fa8 antifuse r=30k
xfuse9 wlp9 fa9 antifuse r=1e12 leak=1u
xfuse10 wlp10 fa10 antifuse r=30k
xfuse11 wlp11 fa11 antifuse r=1e12 leak=1u
xfuse12 wlp12 fa12 antifuse r=30k
xfuse13 wlp13 fa13 antifuse r=1e12 leak=1u
xfuse14 wlp14 fa14 antifuse r=30k
xfuse15 wlp15 fa15 antifuse r=1e12 leak=1u

.control
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save v(vdd) v(supply) v(ready)
* Every node starts at zero with the supplies, so the run needs no operating point.
tran 1n 4u 0 5n uic
let pad_ma = (v(supply) - v(vdd)) / 0.5 * 1000
meas tran powerup_peak_ma max pad_ma from=0 to=4u
meas tran supply_level find v(vdd) at=4u
let half = 0.5 * supply_level
meas tran powerup_above_1ma_from when pad_ma=1 rise=1
meas tran powerup_above_1ma_to when pad_ma=1 fall=last
meas tran ready_rise when v(ready)=half rise=last
let powerup_above_1ma_us = (powerup_above_1ma_to - powerup_above_1ma_from) * 1e6
let ready_us = ready_rise * 1e6
echo "powerup_peak_ma = $&powerup_peak_ma"
echo "powerup_above_1ma_us = $&powerup_above_1ma_us"
echo "ready_us = $&ready_us"
.endc
.end
