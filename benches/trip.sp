Trip points of both read ranges by bisection of the row 0 fuse, with bitline and cell-current checks
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice


.param rfuse=10k
.param leak=0
.param range=1

* supplies, VPP tied to VDD
* Both start at their final value, so the VPP trigger does not fire.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
rtie vdd vpp 1

* inputs: column enabled, row 0 selected, one read strobe at 0.5 ns
venable enable_in 0 {vdd}
renable enable_in en 1k
vrow row_in 0 {vdd}
rrow row_in row0 1k
vread read_in 0 pwl(0 0 0.5n 0 0.7n {vdd})
rread read_in rd 1k
vrange range_in 0 {range*vdd}
rrange range_in margin 1k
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
+ row13 row14 row15 rd margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10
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

.control
option noinit
save v(vdd) v(dout) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl) v(xcolumn.vpp_col) v(wlp0) v(fa0)
save v(xcolumn.ref_on) v(xcolumn.ref_top)

* Each read keeps its results in shell variables, because every tran starts a new plot.
* dout is taken 14.5 ns after rd, the bitlines 0.2 ns after sae to include the latch kickback.

* margin range: probes at 0.9 and 1.1 times the leg, then bisection
alterparam range = 1
set low = 7e3
set high = 14e3
foreach factor 0.9 1.1
  let resistance = $factor * 10e3
  alterparam rfuse = $&resistance
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1
  let probe_time = sense_time + 0.2n
  meas tran probe_bl find v(xcolumn.bl) at=$&probe_time
  meas tran probe_rbl find v(xcolumn.rbl) at=$&probe_time
  meas tran probe_dout find v(dout) at=15n
  let difference = (probe_bl - probe_rbl) * 1000
  set diff_margin_$factor = $&difference
  meas tran enable_time when v(xcolumn.ref_on)=0.5*supply_level rise=1
  meas tran select_time when v(xcolumn.ref_top)=0.5*supply_level rise=1
  let delay = (select_time - enable_time) * 1e9
  set shifter_delay = $&delay
  if probe_dout > 0.5 * supply_level
    if resistance > $low
      set low = $&resistance
    end
  else
    if resistance < $high
      set high = $&resistance
    end
  end
  destroy all
end
repeat 4
  let resistance = sqrt($low * $high)
  alterparam rfuse = $&resistance
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran probe_dout find v(dout) at=15n
  if probe_dout > 0.5 * supply_level
    set low = $&resistance
  else
    set high = $&resistance
  end
  destroy all
end
let trip_margin_kohm = sqrt($low * $high) / 1000
set trip_margin = $&trip_margin_kohm

* normal range
alterparam range = 0
set low = 50e3
set high = 160e3
foreach factor 0.9 1.1
  let resistance = $factor * 95e3
  alterparam rfuse = $&resistance
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1
  let probe_time = sense_time + 0.2n
  meas tran probe_bl find v(xcolumn.bl) at=$&probe_time
  meas tran probe_rbl find v(xcolumn.rbl) at=$&probe_time
  meas tran probe_dout find v(dout) at=15n
  let difference = (probe_bl - probe_rbl) * 1000
  set diff_normal_$factor = $&difference
  if probe_dout > 0.5 * supply_level
    if resistance > $low
      set low = $&resistance
    end
  else
    if resistance < $high
      set high = $&resistance
    end
  end
  destroy all
end
repeat 4
  let resistance = sqrt($low * $high)
  alterparam rfuse = $&resistance
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran probe_dout find v(dout) at=15n
  if probe_dout > 0.5 * supply_level
    set low = $&resistance
  else
    set high = $&resistance
  end
  destroy all
end
let trip_normal_kohm = sqrt($low * $high) / 1000
set trip_normal = $&trip_normal_kohm

* normal-range differentials of a 30 kOhm cell and a 1 uA blank, at sae
foreach resistance 30e3 1e12
  alterparam rfuse = $resistance
  if $resistance > 1e6
    alterparam leak = 1u
  end
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1
  meas tran probe_bl find v(xcolumn.bl) at=sense_time
  meas tran probe_rbl find v(xcolumn.rbl) at=sense_time
  let difference = (probe_bl - probe_rbl) * 1000
  let level = probe_bl * 1000
  set normal_bl_$resistance = $&level
  set normal_diff_$resistance = $&difference
  let level = probe_rbl * 1000
  set normal_rbl = $&level
  destroy all
end
alterparam leak = 0

* margin range: cell current against fuse resistance, at sae
alterparam range = 1
set previous = 1
set monotonic = 1
set path_max = 0
foreach resistance 1e3 2e3 5e3 10e3 15e3 20e3 30e3 40e3
  alterparam rfuse = $resistance
  reset
  tran 0.2n 15n
  meas tran supply_level find v(vdd) at=0.4n
  meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1
  meas tran probe_top find v(xcolumn.vpp_col) at=sense_time
  meas tran probe_wlp find v(wlp0) at=sense_time
  meas tran probe_fa find v(fa0) at=sense_time
  meas tran probe_bl find v(xcolumn.bl) at=sense_time
  meas tran probe_rbl find v(xcolumn.rbl) at=sense_time
  let current = (probe_wlp - probe_fa) / $resistance
  let path = (probe_top - probe_wlp + probe_fa - probe_bl) / current / 1000
  let current_ua = current * 1e6
  set cell_$resistance = $&current_ua
  if current >= $previous
    set monotonic = 0
  end
  set previous = $&current
  if path > $path_max
    set path_max = $&path
  end
  let level = probe_bl * 1000
  set margin_bl_$resistance = $&level
  let difference = (probe_bl - probe_rbl) * 1000
  set margin_diff_$resistance = $&difference
  let level = probe_rbl * 1000
  set margin_rbl = $&level
  destroy all
end

* figures
echo "trip_margin_kohm = $trip_margin"
echo "trip_normal_kohm = $trip_normal"
echo "bl_diff_margin_090_mv = $diff_margin_0.9"
echo "bl_diff_margin_110_mv = $diff_margin_1.1"
echo "bl_diff_normal_090_mv = $diff_normal_0.9"
echo "bl_diff_normal_110_mv = $diff_normal_1.1"
echo "normal_rbl_mv = $normal_rbl"
echo "normal_bl_30k_mv = $normal_bl_30e3"
echo "normal_bl_blank_mv = $normal_bl_1e12"
echo "normal_diff_30k_mv = $normal_diff_30e3"
echo "normal_diff_blank_mv = $normal_diff_1e12"
echo "margin_rbl_mv = $margin_rbl"
echo "margin_bl_5k_mv = $margin_bl_5e3"
echo "margin_bl_30k_mv = $margin_bl_30e3"
echo "margin_diff_5k_mv = $margin_diff_5e3"
echo "margin_diff_30k_mv = $margin_diff_30e3"
echo "cell_current_1k_ua = $cell_1e3"
echo "cell_current_2k_ua = $cell_2e3"
echo "cell_current_5k_ua = $cell_5e3"
echo "cell_current_10k_ua = $cell_10e3"
echo "cell_current_15k_ua = $cell_15e3"
echo "cell_current_20k_ua = $cell_20e3"
echo "cell_current_30k_ua = $cell_30e3"
echo "cell_current_40k_ua = $cell_40e3"
echo "cell_current_monotonic = $monotonic"
echo "cell_path_max_kohm = $path_max"
echo "shifter_select_delay_ns = $shifter_delay"
.endc
.end
