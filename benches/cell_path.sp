Cell path of row 0 in the margin range: cell current against fuse resistance, path resistance, select delay
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice

* row 0 read harness: the fuse under test is rfuse (leakage leak), range 1 is the margin range
.include ../benches/row0_read.spice

.control
save v(vdd) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.vpp_col) v(wlp0) v(fa0) v(xcolumn.ref_on) v(xcolumn.ref_top)

* each value at sae; the cell current must fall at every step, and the path is vpp_col to bl less the fuse
set previous = 1
set monotonic = 1
set path_max = 0
foreach resistance 1e3 3e3 10e3 20e3 40e3
  alterparam rfuse = $resistance
  reset
  tran 0.2n 28.5n 0 0.2n uic
  meas tran supply_level find v(vdd) at=13n
  meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1
  meas tran probe_top find v(xcolumn.vpp_col) at=sense_time
  meas tran probe_wlp find v(wlp0) at=sense_time
  meas tran probe_fa find v(fa0) at=sense_time
  meas tran probe_bl find v(xcolumn.bl) at=sense_time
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
  meas tran enable_time when v(xcolumn.ref_on)=0.5*supply_level rise=1 td=13n
  meas tran select_time when v(xcolumn.ref_top)=0.5*supply_level rise=1 td=13n
  let delay = (select_time - enable_time) * 1e9
  set shifter_delay = $&delay
  destroy all
end

echo "cell_current_1k_ua = $cell_1e3"
echo "cell_current_3k_ua = $cell_3e3"
echo "cell_current_10k_ua = $cell_10e3"
echo "cell_current_20k_ua = $cell_20e3"
echo "cell_current_40k_ua = $cell_40e3"
echo "cell_current_monotonic = $monotonic"
echo "cell_path_max_kohm = $path_max"
echo "shifter_select_delay_ns = $shifter_delay"
.endc
.end
