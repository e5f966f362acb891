Row gate: word-line edges from wl_on with the row selected, one access gate on wl
.include ../cells/row_gate.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* row selected before the read, through 1 kOhm
vrow row_source 0 pwl(0 0 0.5n 0 0.7n {vdd})
rrow row_source row 1k

* wl_on from a kit inverter of the read timer's last gate's size, the read window from 2.2 ns to 7.2 ns
vwindow window_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 7n 0 7.2n {vdd})
rwindow window_source window_b 1k
xdrive_n wl_on window_b 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_p wl_on window_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* what else hangs on wl_on in the column: the NAND inputs of 15 more row gates and the two reference
* select gates, and its wire along the 16 rows, taken as the bitline's estimate
xother_n 0 wl_on 0 0 sg13_lv_nmos w=17u l=0.13u ng=17
xother_p vdd wl_on vdd vdd sg13_lv_pmos w=10.2u l=0.13u ng=17
cwire wl_on 0 15f

xgate row wl_on wl vdd 0 row_gate

* the selected cell's access gate
xaccess 0 wl 0 0 sg13_lv_nmos w=2u l=0.13u

.control
save wl_on wl vdd
tran 2p 10n 0 10p
meas tran supply_level find v(vdd) at=1.5n
let half = 0.5 * supply_level
meas tran on_rise when v(wl_on)=half rise=1
meas tran on_fall when v(wl_on)=half fall=1
meas tran wl_up when v(wl)=half rise=1
meas tran wl_down when v(wl)=half fall=1
meas tran wl_high_v find v(wl) at=6.8n
let wl_rise_ps = 1e12 * (wl_up - on_rise)
let wl_fall_ps = 1e12 * (wl_down - on_fall)
print wl_rise_ps wl_fall_ps wl_high_v
.endc
.end
