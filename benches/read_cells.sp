Four reads of the whole column with alternating data, both ranges, for the mismatch rows
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice


* supplies settled from the start, VPP tied to VDD
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
rtie vdd vpp 1

* column enabled at 2 ns; reads at 40, 110, 180 and 250 ns, each row set 20 ns ahead
venable enable_in 0 pwl(0 0 2n 0 2.2n {vdd})
renable enable_in en 1k
vread read_in 0 pwl(0 0 40n 0 40.2n {vdd} 65n {vdd} 65.2n 0 110n 0 110.2n {vdd} 135n {vdd} 135.2n 0
+ 180n 0 180.2n {vdd} 205n {vdd} 205.2n 0 250n 0 250.2n {vdd} 275n {vdd} 275.2n 0)
rread read_in rd 1k
vrow0 row0_in 0 pwl(0 0 20n 0 20.2n {vdd} 75n {vdd} 75.2n 0)
rrow0 row0_in row0 1k
vrow1 row1_in 0 pwl(0 0 90n 0 90.2n {vdd} 145n {vdd} 145.2n 0)
rrow1 row1_in row1 1k
vrow2 row2_in 0 pwl(0 0 160n 0 160.2n {vdd} 215n {vdd} 215.2n 0)
rrow2 row2_in row2 1k
vrow3 row3_in 0 pwl(0 0 230n 0 230.2n {vdd} 285n {vdd} 285.2n 0)
rrow3 row3_in row3 1k
vmargin margin_in 0 pwl(0 0 150n 0 150.2n {vdd})
rmargin margin_in margin 1k
rpgm pgm 0 1k
rprog prog 0 1k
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
+ row13 row14 row15 rd margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10
+ wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14
+ fa15 otp_column
cdout dout 0 5f

* normal range: 30 kOhm, blank; margin range: 5 kOhm, 30 kOhm; blanks elsewhere
xfuse0 wlp0 fa0 antifuse r=30k
xfuse1 wlp1 fa1 antifuse r=1e12 leak=1u
xfuse2 wlp2 fa2 antifuse r=5k
xfuse3 wlp3 fa3 antifuse r=30k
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

* dout starts low, so the first read (a 1) toggles it
.ic v(xcolumn.xsense.hold)=0 v(xcolumn.xsense.hold_b)={vdd}

.control
save v(vdd) v(rd) v(dout) v(ready) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl) v(xcolumn.wlb)
tran 0.2n 290n

meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level
meas tran ready_level find v(ready) at=39n

* data just before each rd falls
meas tran data1 find v(dout) at=64n
meas tran data2 find v(dout) at=134n
meas tran data3 find v(dout) at=204n
meas tran data4 find v(dout) at=274n
let misreads_normal = (data1 lt half) + (data2 gt half)
let misreads_margin = (data3 lt half) + (data4 gt half)
let misreads = misreads_normal + misreads_margin

* bitline differential as sae crosses vdd/2, the worse data value of each range
let bitline_diff = v(xcolumn.bl) - v(xcolumn.rbl)
meas tran diff_programmed find bitline_diff when v(xcolumn.sae)=half rise=1
meas tran diff_blank find bitline_diff when v(xcolumn.sae)=half rise=2
meas tran diff_margin_programmed find bitline_diff when v(xcolumn.sae)=half rise=3
meas tran diff_margin_weak find bitline_diff when v(xcolumn.sae)=half rise=4
let bl_diff_mv = 1000 * diff_programmed
if -diff_blank lt diff_programmed
  let bl_diff_mv = -1000 * diff_blank
end
let bl_diff_margin_mv = 1000 * diff_margin_programmed
if -diff_margin_weak lt diff_margin_programmed
  let bl_diff_margin_mv = -1000 * diff_margin_weak
end

* boosted wlb in the first read: level at sense time, rise time, and droop from its peak to the end of rd
meas tran wlb_sense_v find v(xcolumn.wlb) when v(xcolumn.sae)=half rise=1
let boost_level = 1.5 * supply_level
let rd_to_boost = 100n
meas tran rd_to_boost trig v(rd) val=half rise=1 targ v(xcolumn.wlb) val=boost_level rise=1
let t_boost_ns = 1e9 * rd_to_boost
meas tran wlb_peak max v(xcolumn.wlb) from=40n to=64n
meas tran wlb_late find v(xcolumn.wlb) at=64n
let wlb_droop_mv = 1000 * (wlb_peak - wlb_late)

* access: rd to dout at vdd/2; a read whose dout never moves keeps the 100 ns placeholder
let access1 = 100n
let access2 = 100n
let access3 = 100n
let access4 = 100n
let rd_to_sae = 100n
meas tran access1 trig v(rd) val=half rise=1 targ v(dout) val=half rise=1 td=40n
meas tran access2 trig v(rd) val=half rise=2 targ v(dout) val=half fall=1 td=110n
meas tran access3 trig v(rd) val=half rise=3 targ v(dout) val=half rise=1 td=180n
meas tran access4 trig v(rd) val=half rise=4 targ v(dout) val=half fall=1 td=250n
meas tran rd_to_sae trig v(rd) val=half rise=1 targ v(xcolumn.sae) val=half rise=1
let t_access_ns = 1e9 * access1
if access2 gt access1
  let t_access_ns = 1e9 * access2
end
if 1e9 * access3 gt t_access_ns
  let t_access_ns = 1e9 * access3
end
if 1e9 * access4 gt t_access_ns
  let t_access_ns = 1e9 * access4
end
let t_sae_ns = 1e9 * rd_to_sae

print misreads_normal misreads_margin misreads bl_diff_mv bl_diff_margin_mv t_access_ns t_sae_ns t_boost_ns wlb_droop_mv
.endc
.end
