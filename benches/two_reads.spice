* Two-read harness of the blank-margin benches: rows 0 and 1 read in turn, each in its own range
* fuse0_r/fuse0_leak and fuse1_r/fuse1_leak are the two fuses, blank1 and blank2 the ranges of the reads
* (1 for the blank-margin range, 0 for the normal range)
.param fuse0_r=200k fuse0_leak=0 fuse1_r=1e12 fuse1_leak=1u
.param blank1=1 blank2=1

* supplies ramped in 1 ns, VPP tied to VDD, decoupled as in read_cells; the run starts from zero (uic)
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1
cdecouple vdd 0 10p

* Reads at 22 and 80 ns, each row set 20 ns ahead as the sequencer does, and rd high for 35 ns. The range
* moves between the reads, while rd is low and the precharge holds both bitlines.
venable enable_in 0 pwl(0 0 2n 0 2.2n {vdd})
renable enable_in en 1k
vread read_in 0 pwl(0 0 22n 0 22.2n {vdd} 57n {vdd} 57.2n 0 80n 0 80.2n {vdd} 115n {vdd} 115.2n 0)
rread read_in rd 1k
vrow0 row0_in 0 pwl(0 0 2n 0 2.2n {vdd} 58n {vdd} 58.2n 0)
rrow0 row0_in row0 1k
vrow1 row1_in 0 pwl(0 0 60n 0 60.2n {vdd} 117n {vdd} 117.2n 0)
rrow1 row1_in row1 1k
vblank blank_in 0 pwl(0 0 1n {blank1 * vdd} 58n {blank1 * vdd} 58.2n {blank2 * vdd})
rblank blank_in blank_margin 1k
rmargin margin 0 1k
rpgm pgm 0 1k
rprog prog 0 1k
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

* the two fuses under test, blanks elsewhere
xfuse0 wlp0 fa0 antifuse r={fuse0_r} leak={fuse0_leak}
xfuse1 wlp1 fa1 antifuse r={fuse1_r} leak={fuse1_leak}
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
