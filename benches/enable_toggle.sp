OTP column in program mode with VPP at 3.3 V: en toggled, the VPP clamp must stay off
.include ../cells/otp_column.spice
.include antifuse.spice

* VDD and the VDD-level inputs: pgm and row0 high, prog low, en toggled
vhold hold 0 {vdd}
rsupply hold vdd 10
cdecouple vdd 0 10p
rpgm hold pgm 1k
rrow0 hold row0 1k
rprog prog 0 1k
rrd rd 0 1k
rmargin margin 0 1k
rblank_margin blank_margin 0 1k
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

* The column starts settled with en low: VPP has long passed its ramp, so the trigger is charged in the
* operating point. en then rises and falls twice with 0.2 ns edges, 0.5 us apart.
venable enable_in 0 pwl(0 0 0.2u 0 0.2002u {vdd} 0.7u {vdd} 0.7002u 0 1.2u 0 1.2002u {vdd} 1.7u {vdd} 1.7002u 0)
renable enable_in en 1k

* VPP at 3.3 V through the pad's 0.5 Ohm
vpad pad 0 {vpp}
rpad pad vpp 0.5

xcolumn vdd 0 vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13
+ row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10 wlp11
+ wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15
+ otp_column

* a blank cell on every row
xfuse0 wlp0 fa0 antifuse r=1e12 leak=1u
xfuse1 wlp1 fa1 antifuse r=1e12 leak=1u
xfuse2 wlp2 fa2 antifuse r=1e12 leak=1u
xfuse3 wlp3 fa3 antifuse r=1e12 leak=1u
xfuse4 wlp4 fa4 antifuse r=1e12 leak=1u
xfuse5 wlp5 fa5 antifuse r=1e12 leak=1u
xfuse6 wlp6 fa6 antifuse r=1e12 leak=1u
xfuse7 wlp7 fa7 antifuse r=1e12 leak=1u
xfuse8 wlp8 fa8 antifuse r=1e12 leak=1u
xfuse9 wlp9 fa9 antifuse r=1e12 leak=1u
xfuse10 wlp10 fa10 antifuse r=1e12 leak=1u
xfuse11 wlp11 fa11 antifuse r=1e12 leak=1u
xfuse12 wlp12 fa12 antifuse r=1e12 leak=1u
xfuse13 wlp13 fa13 antifuse r=1e12 leak=1u
xfuse14 wlp14 fa14 antifuse r=1e12 leak=1u
xfuse15 wlp15 fa15 antifuse r=1e12 leak=1u

.control
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save vpp i(vpad) xcolumn.trig_b xcolumn.xclamp.gate xcolumn.vpp_col
tran 0.1n 2.2u 0 1n

* The clamp's gate is the figure: at ff_hot the 200 um clamp draws 0.14 uA with 0.135 V on it, 4.5 uA with
* 0.3 V and 93 uA with 0.45 V.
let clamp_gate_peak_v = vecmax(v(xcolumn.xclamp.gate))
let trig_dip = v(vpp) - v(xcolumn.trig_b)
let trig_b_dip_v = vecmax(trig_dip)
let pad_current_peak_ma = vecmax(abs(i(vpad))) * 1e3
meas tran vpp_col_low find v(xcolumn.vpp_col) at=0.15u
meas tran vpp_col_on find v(xcolumn.vpp_col) at=0.65u
print clamp_gate_peak_v trig_b_dip_v pad_current_peak_ma vpp_col_low vpp_col_on
.endc
.end
