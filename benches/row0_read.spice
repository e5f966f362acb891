* Row 0 read harness of the trip and cell_path benches: supplies, inputs, column, fuses, initial states
.param rfuse=10k
.param leak=0
.param range=1

* supplies ramped in 1 ns, VPP tied to VDD; each run starts from zero (uic) with the trigger charged
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1

* inputs: column enabled, row 0 selected, one read strobe at 14 ns, once vpp_col has charged
venable enable_in 0 pwl(0 0 1n {vdd})
renable enable_in en 1k
vrow row_in 0 pwl(0 0 1n {vdd})
rrow row_in row0 1k
vread read_in 0 pwl(0 0 14n 0 14.2n {vdd})
rread read_in rd 1k
* range 0 is the normal range, 1 the margin range and 2 the blank-margin range
vrange range_in 0 pwl(0 0 1n {(range == 1 ? 1 : 0) * vdd})
rrange range_in margin 1k
vblank_range blank_range_in 0 pwl(0 0 1n {(range == 2 ? 1 : 0) * vdd})
rblank_range blank_range_in blank_margin 1k
rpgm pgm 0 1k
rprog prog 0 1k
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

* fuse under test on row 0, blanks elsewhere
xfuse0 wlp0 fa0 antifuse r={rfuse} leak={leak}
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

* initial states as in read_cells: the trigger charged, wlb at vdd, dout low
.ic v(xcolumn.trig_b)={vdd} v(xcolumn.xclamp.xtrig_c.1)={vdd}
.ic v(xcolumn.wlb)={vdd} v(xcolumn.xboost.xboost_cap.1)={vdd}
.ic v(xcolumn.xsense.hold)=0 v(xcolumn.xsense.hold_b)={vdd}
