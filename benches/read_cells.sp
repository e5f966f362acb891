Four reads of the whole column with alternating data, both ranges, for the mismatch rows
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice

* supplies ramped in 1 ns, VPP tied to VDD; the run starts from zero (uic), see the initial states below
vsupply supply 0 pwl(0 0 1n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1

* Decoupling of the supply, as the chip has beside the column. Without it, vdd took the whole kickback of
* the strobe and the boost, and some samples at ff_hot stopped there with a timestep too small.
cdecouple vdd 0 10p

* column enabled at 2 ns; reads at 16, 52, 88 and 124 ns, rd high for 22 ns, each row set 8 ns ahead
venable enable_in 0 pwl(0 0 2n 0 2.2n {vdd})
renable enable_in en 1k
vread read_in 0 pwl(0 0 16n 0 16.2n {vdd} 38n {vdd} 38.2n 0 52n 0 52.2n {vdd} 74n {vdd} 74.2n 0
+ 88n 0 88.2n {vdd} 110n {vdd} 110.2n 0 124n 0 124.2n {vdd} 146n {vdd} 146.2n 0)
rread read_in rd 1k
vrow0 row0_in 0 pwl(0 0 5n 0 5.2n {vdd} 42n {vdd} 42.2n 0)
rrow0 row0_in row0 1k
vrow1 row1_in 0 pwl(0 0 44n 0 44.2n {vdd} 78n {vdd} 78.2n 0)
rrow1 row1_in row1 1k
vrow2 row2_in 0 pwl(0 0 80n 0 80.2n {vdd} 114n {vdd} 114.2n 0)
rrow2 row2_in row2 1k
vrow3 row3_in 0 pwl(0 0 116n 0 116.2n {vdd} 150n {vdd} 150.2n 0)
rrow3 row3_in row3 1k
vmargin margin_in 0 pwl(0 0 78n 0 78.2n {vdd})
rmargin margin_in margin 1k
rblank_margin blank_margin 0 1k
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
+ row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10
+ wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14
+ fa15 otp_column
cdout dout 0 5f

* marks the end of the fourth read for the early stop below
vwatch watch 0 pwl(0 0 146n 0 146.1n 1)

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

* initial states
* We start the transient from zero rather than from an operating point. At -40 C the operating point of
* some mismatch samples failed in gmin and source stepping and fell back to a transient one. The trigger
* capacitor starts charged, so the 1 ns supply ramp does not fire the VPP clamp; wlb and its boost capacitor
* start at vdd, their idle level, because wlb takes over 20 ns to charge through its hold switch at -40 C;
* and the output latch starts with dout low, so the first read (a 1) toggles it. A capacitor's inner node
* (.1, behind its series resistance) is set with its plate.
.ic v(xcolumn.trig_b)={vdd} v(xcolumn.xclamp.xtrig_c.1)={vdd}
.ic v(xcolumn.wlb)={vdd} v(xcolumn.xboost.xboost_cap.1)={vdd}
.ic v(xcolumn.xsense.hold)=0 v(xcolumn.xsense.hold_b)={vdd}

.control
* Currents below 0.1 nA and charges below 0.05 fC do not hold the step back; at 0.1 fC 3 of 150 samples at
* ff_hot stopped at the strobe. With a 1 ns maximum step some samples stopped with a timestep too small at
* the boost and at the end of the window; 0.2 ns holds for every run that the rows name (see the design notes).
option abstol=1e-10 vntol=1e-5 chgtol=5e-14 trtol=15
save v(vdd) v(watch) v(rd) v(dout) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl) v(xcolumn.wlb)
save v(wlp0) v(wlp1) v(xcolumn.wl0) v(xcolumn.wl1) v(xcolumn.wl2) v(xcolumn.wl3) v(xcolumn.normal_select) v(xcolumn.margin_select)
* The run stops once the fourth read is sampled and both deselected word lines are below 0.4 V. A word
* line still high runs on to 178 ns, 100 ns after row 1 is deselected.
stop when v(watch) > 0.5 when v(wlp0) < 0.4 when v(wlp1) < 0.4
tran 0.2n 178n 0 0.2n uic

meas tran supply_level find v(vdd) at=10n
let half = 0.5 * supply_level

* data just before each rd falls
meas tran data1 find v(dout) at=37n
meas tran data2 find v(dout) at=73n
meas tran data3 find v(dout) at=109n
meas tran data4 find v(dout) at=145n
let misreads_normal = (data1 lt half) + (data2 gt half)
let misreads_margin = (data3 lt half) + (data4 gt half)
let misreads = misreads_normal + misreads_margin

* bitline differential at sense time, the worse data value of each range
* It is taken 0.5 ns before sae crosses vdd/2: the inputs are settled there and the latch has not kicked
* back yet, whereas a time step that spans the strobe edge would blend the kickback into a value at the crossing.
let bitline_diff = v(xcolumn.bl) - v(xcolumn.rbl)
meas tran sense1 when v(xcolumn.sae)=half rise=1 td=16n
meas tran sense2 when v(xcolumn.sae)=half rise=1 td=52n
meas tran sense3 when v(xcolumn.sae)=half rise=1 td=88n
meas tran sense4 when v(xcolumn.sae)=half rise=1 td=124n
let probe = sense1 - 0.5n
meas tran diff_programmed find bitline_diff at=$&probe
let probe = sense2 - 0.5n
meas tran diff_blank find bitline_diff at=$&probe
let probe = sense3 - 0.5n
meas tran diff_margin_programmed find bitline_diff at=$&probe
let probe = sense4 - 0.5n
meas tran diff_margin_weak find bitline_diff at=$&probe
let bl_diff_mv = 1000 * diff_programmed
if -diff_blank lt diff_programmed
  let bl_diff_mv = -1000 * diff_blank
end
let bl_diff_margin_mv = 1000 * diff_margin_programmed
if -diff_margin_weak lt diff_margin_programmed
  let bl_diff_margin_mv = -1000 * diff_margin_weak
end

* boosted wlb in the first read: level at sense time, rise time, and droop from its peak to the end of rd
meas tran wlb_sense_v find v(xcolumn.wlb) at=$&sense1
let boost_level = 1.5 * supply_level
let rd_to_boost = 100n
meas tran rd_to_boost trig v(rd) val=half rise=1 targ v(xcolumn.wlb) val=boost_level rise=1
let t_boost_ns = 1e9 * rd_to_boost
meas tran wlb_peak max v(xcolumn.wlb) from=16n to=37n
meas tran wlb_late find v(xcolumn.wlb) at=37n
let wlb_droop_mv = 1000 * (wlb_peak - wlb_late)

* access: rd to dout at vdd/2; a read whose dout never moves keeps the 100 ns placeholder
let access1 = 100n
let access2 = 100n
let access3 = 100n
let access4 = 100n
let rd_to_sae = 100n
meas tran access1 trig v(rd) val=half rise=1 targ v(dout) val=half rise=1 td=16n
meas tran access2 trig v(rd) val=half rise=2 targ v(dout) val=half fall=1 td=52n
meas tran access3 trig v(rd) val=half rise=3 targ v(dout) val=half rise=1 td=88n
meas tran access4 trig v(rd) val=half rise=4 targ v(dout) val=half fall=1 td=124n
meas tran rd_to_sae trig v(rd) val=half rise=1 targ v(xcolumn.sae) val=half rise=1 td=16n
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

* read window after the latch: from dout at vdd/2 to the first fall of the selected wl or reference select
* dout moves once the latch has resolved, so this is a lower bound of the time the latch keeps its inputs.
meas tran latched1 when v(dout)=half rise=1 td=16n
meas tran latched2 when v(dout)=half fall=1 td=52n
meas tran latched3 when v(dout)=half rise=1 td=88n
meas tran latched4 when v(dout)=half fall=1 td=124n
meas tran cell_off1 when v(xcolumn.wl0)=half fall=1 td=16n
meas tran cell_off2 when v(xcolumn.wl1)=half fall=1 td=52n
meas tran cell_off3 when v(xcolumn.wl2)=half fall=1 td=88n
meas tran cell_off4 when v(xcolumn.wl3)=half fall=1 td=124n
meas tran reference_off1 when v(xcolumn.normal_select)=half fall=1 td=16n
meas tran reference_off2 when v(xcolumn.normal_select)=half fall=1 td=52n
meas tran reference_off3 when v(xcolumn.margin_select)=half fall=1 td=88n
meas tran reference_off4 when v(xcolumn.margin_select)=half fall=1 td=124n
let t_window_after_latch_ns = 1000
let t_reference_cut_first_ns = -1000
foreach read 1 2 3 4
  let first_off = cell_off$read
  if reference_off$read lt cell_off$read
    let first_off = reference_off$read
  end
  let window = 1e9 * (first_off - latched$read)
  if window lt t_window_after_latch_ns
    let t_window_after_latch_ns = window
  end
  let lead = 1e9 * (cell_off$read - reference_off$read)
  if lead gt t_reference_cut_first_ns
    let t_reference_cut_first_ns = lead
  end
end

* deselected word lines: from the row select's fall to wlp at vdd/2, the slower of rows 0 and 1
* A word line still high when the run ends counts as falling at 1 us, far above the row's limit, so that a
* missing fall fails the row rather than reading as a figure the run could have measured.
let wlp_fall1 = 1u
let wlp_fall2 = 1u
meas tran wlp_fall1 when v(wlp0)=half fall=1 td=42n
meas tran wlp_fall2 when v(wlp1)=half fall=1 td=78n
let t_wlp_fall_ns = 1e9 * (wlp_fall1 - 42n)
if 1e9 * (wlp_fall2 - 78n) gt t_wlp_fall_ns
  let t_wlp_fall_ns = 1e9 * (wlp_fall2 - 78n)
end

print misreads_normal misreads_margin misreads bl_diff_mv bl_diff_margin_mv t_access_ns t_sae_ns t_boost_ns wlb_droop_mv
print wlb_sense_v
print t_window_after_latch_ns t_reference_cut_first_ns t_wlp_fall_ns
.endc
.end
