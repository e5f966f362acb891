Read current of the column: 16 normal-range reads of 1 kOhm cells, one every 100 ns
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice


* supplies ramped in 1 ns, VPP tied to VDD; vsupply carries both, and the run starts from zero as read_cells does
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1

* column enabled at 2 ns, reads from 40 ns, each row set 20 ns ahead
venable enable_in 0 pwl(0 0 2n 0 2.2n {vdd})
renable enable_in en 1k
vread read_in 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0 140n 0 140.2n {vdd} 165n {vdd} 165.2n 0 240n 0 
+ 240.2n {vdd} 265n {vdd} 265.2n 0 340n 0 340.2n {vdd} 365n {vdd} 365.2n 0 440n 0 440.2n {vdd} 
+ 465n {vdd} 465.2n 0 540n 0 540.2n {vdd} 565n {vdd} 565.2n 0 640n 0 640.2n {vdd} 665n {vdd} 
+ 665.2n 0 740n 0 740.2n {vdd} 765n {vdd} 765.2n 0 840n 0 840.2n {vdd} 865n {vdd} 865.2n 0 
+ 940n 0 940.2n {vdd} 965n {vdd} 965.2n 0 1040n 0 1040.2n {vdd} 1065n {vdd} 1065.2n 0 1140n 0 
+ 1140.2n {vdd} 1165n {vdd} 1165.2n 0 1240n 0 1240.2n {vdd} 1265n {vdd} 1265.2n 0 1340n 0 
+ 1340.2n {vdd} 1365n {vdd} 1365.2n 0 1440n 0 1440.2n {vdd} 1465n {vdd} 1465.2n 0 1540n 0 
+ 1540.2n {vdd} 1565n {vdd} 1565.2n 0)
rread read_in rd 1k
vrow0 row0_in 0 pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0)
rrow0 row0_in row0 1k
vrow1 row1_in 0 pwl(0 0 120n 0 120.2n {vdd} 200n {vdd} 200.2n 0)
rrow1 row1_in row1 1k
vrow2 row2_in 0 pwl(0 0 220n 0 220.2n {vdd} 300n {vdd} 300.2n 0)
rrow2 row2_in row2 1k
vrow3 row3_in 0 pwl(0 0 320n 0 320.2n {vdd} 400n {vdd} 400.2n 0)
rrow3 row3_in row3 1k
vrow4 row4_in 0 pwl(0 0 420n 0 420.2n {vdd} 500n {vdd} 500.2n 0)
rrow4 row4_in row4 1k
vrow5 row5_in 0 pwl(0 0 520n 0 520.2n {vdd} 600n {vdd} 600.2n 0)
rrow5 row5_in row5 1k
vrow6 row6_in 0 pwl(0 0 620n 0 620.2n {vdd} 700n {vdd} 700.2n 0)
rrow6 row6_in row6 1k
vrow7 row7_in 0 pwl(0 0 720n 0 720.2n {vdd} 800n {vdd} 800.2n 0)
rrow7 row7_in row7 1k
vrow8 row8_in 0 pwl(0 0 820n 0 820.2n {vdd} 900n {vdd} 900.2n 0)
rrow8 row8_in row8 1k
vrow9 row9_in 0 pwl(0 0 920n 0 920.2n {vdd} 1000n {vdd} 1000.2n 0)
rrow9 row9_in row9 1k
vrow10 row10_in 0 pwl(0 0 1020n 0 1020.2n {vdd} 1100n {vdd} 1100.2n 0)
rrow10 row10_in row10 1k
vrow11 row11_in 0 pwl(0 0 1120n 0 1120.2n {vdd} 1200n {vdd} 1200.2n 0)
rrow11 row11_in row11 1k
vrow12 row12_in 0 pwl(0 0 1220n 0 1220.2n {vdd} 1300n {vdd} 1300.2n 0)
rrow12 row12_in row12 1k
vrow13 row13_in 0 pwl(0 0 1320n 0 1320.2n {vdd} 1400n {vdd} 1400.2n 0)
rrow13 row13_in row13 1k
vrow14 row14_in 0 pwl(0 0 1420n 0 1420.2n {vdd} 1500n {vdd} 1500.2n 0)
rrow14 row14_in row14 1k
vrow15 row15_in 0 pwl(0 0 1520n 0 1520.2n {vdd} 1600n {vdd} 1600.2n 0)
rrow15 row15_in row15 1k
rmargin margin 0 1k
rblank_margin blank_margin 0 1k
rpgm pgm 0 1k
rprog prog 0 1k

xcolumn vdd 0 vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12
+ row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10
+ wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14
+ fa15 otp_column
cdout dout 0 5f

* every cell programmed to 1 kOhm
xfuse0 wlp0 fa0 antifuse r=1k
xfuse1 wlp1 fa1 antifuse r=1k
xfuse2 wlp2 fa2 antifuse r=1k
xfuse3 wlp3 fa3 antifuse r=1k
xfuse4 wlp4 fa4 antifuse r=1k
xfuse5 wlp5 fa5 antifuse r=1k
xfuse6 wlp6 fa6 antifuse r=1k
xfuse7 wlp7 fa7 antifuse r=1k
xfuse8 wlp8 fa8 antifuse r=1k
xfuse9 wlp9 fa9 antifuse r=1k
xfuse10 wlp10 fa10 antifuse r=1k
xfuse11 wlp11 fa11 antifuse r=1k
xfuse12 wlp12 fa12 antifuse r=1k
xfuse13 wlp13 fa13 antifuse r=1k
xfuse14 wlp14 fa14 antifuse r=1k
xfuse15 wlp15 fa15 antifuse r=1k

* initial states as in read_cells: the trigger charged, wlb at vdd, dout low
.ic v(xcolumn.trig_b)={vdd} v(xcolumn.xclamp.xtrig_c.1)={vdd}
.ic v(xcolumn.wlb)={vdd} v(xcolumn.xboost.xboost_cap.1)={vdd}
.ic v(xcolumn.xsense.hold)=0 v(xcolumn.xsense.hold_b)={vdd}

.control
save i(vsupply) v(dout) v(xcolumn.wlb)
* The row is judged at tt alone, where a 1 ns maximum step runs; read_cells keeps 0.2 ns for the other corners.
option abstol=1e-10 vntol=1e-5 chgtol=5e-14
tran 0.5n 1640n 0 1n uic

* average over the 16 read periods
meas tran supply_average avg i(vsupply) from=30n to=1630n
let vdd_current_ua = -1e6 * supply_average
meas tran dout_last find v(dout) at=1620n
meas tran wlb_peak max v(xcolumn.wlb) from=40n to=65n
print vdd_current_ua dout_last wlb_peak
.endc
.end
