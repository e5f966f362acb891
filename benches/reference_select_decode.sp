Reference select: the four range pin settings decoded, and the select edges from wl_on
.include ../cells/reference_select.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* range pins through 1 kOhm, one setting every 12 ns: normal, margin, blank margin, both pins high
vmargin margin_source 0 pwl(0 0 12.5n 0 12.7n {vdd} 24.5n {vdd} 24.7n 0 36.5n 0 36.7n {vdd})
rmargin margin_source margin 1k
vblank blank_source 0 pwl(0 0 24.5n 0 24.7n {vdd})
rblank blank_source blank_margin 1k

* wl_on from a kit inverter of the read timer's last gate's size, high from 6.2 ns to 10.2 ns of each setting
vwindow window_source 0 pwl(0 {vdd} 6n {vdd} 6.2n 0 10n 0 10.2n {vdd} 18n {vdd} 18.2n 0 22n 0 22.2n {vdd}
+ 30n {vdd} 30.2n 0 34n 0 34.2n {vdd} 42n {vdd} 42.2n 0 46n 0 46.2n {vdd})
rwindow window_source window_b 1k
xdrive_n wl_on window_b 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_p wl_on window_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* the NAND inputs of the 16 row gates on wl_on, and its wire along the rows, taken as the bitline's estimate
xrows_n 0 wl_on 0 0 sg13_lv_nmos w=16u l=0.13u ng=16
xrows_p vdd wl_on vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
cwire wl_on 0 15f

xdut wl_on margin blank_margin normal_select margin_select margin_range blank_range load_on vdd 0
+ reference_select

* the reference's replica access gates and its range loads, and the read timer's blank-margin switch
xnormal_access 0 normal_select 0 0 sg13_lv_nmos w=2u l=0.13u
xmargin_access 0 margin_select 0 0 sg13_lv_nmos w=2u l=0.13u
xmargin_load_bl 0 margin_range 0 0 sg13_lv_nmos w=2.5u l=1.3u ng=5
xmargin_load_rbl 0 margin_range 0 0 sg13_lv_nmos w=2.5u l=1.3u ng=5
xblank_load_bl 0 blank_range 0 0 sg13_lv_nmos w=1u l=7u ng=2
xblank_load_rbl 0 blank_range 0 0 sg13_lv_nmos w=3u l=7u ng=6
xdelay_switch 0 blank_range 0 0 sg13_lv_nmos w=2u l=0.13u
xload_bl 0 load_on 0 0 sg13_lv_nmos w=1u l=1.3u ng=2
xload_rbl 0 load_on 0 0 sg13_lv_nmos w=1u l=1.3u ng=2

.control
save vdd wl_on normal_select margin_select margin_range blank_range load_on
tran 2p 48n 0 10p
meas tran supply_level find v(vdd) at=5n
let half = 0.5 * supply_level
let high = 0.9 * supply_level
let low = 0.1 * supply_level

* select edges: normal_select in the normal range, margin_select in the margin range
meas tran normal_on when v(wl_on)=half rise=1
meas tran normal_off when v(wl_on)=half fall=1
meas tran normal_up when v(normal_select)=half rise=1
meas tran normal_down when v(normal_select)=half fall=1
meas tran margin_on when v(wl_on)=half rise=1 from=12n
meas tran margin_off when v(wl_on)=half fall=1 from=12n
meas tran margin_up when v(margin_select)=half rise=1 from=12n
meas tran margin_down when v(margin_select)=half fall=1 from=12n
let normal_rise_ps = 1e12 * (normal_up - normal_on)
let normal_fall_ps = 1e12 * (normal_down - normal_off)
let margin_rise_ps = 1e12 * (margin_up - margin_on)
let margin_fall_ps = 1e12 * (margin_down - margin_off)
let select_rise_ps = normal_rise_ps
if margin_rise_ps gt normal_rise_ps
  let select_rise_ps = margin_rise_ps
end
let select_fall_ps = normal_fall_ps
if margin_fall_ps gt normal_fall_ps
  let select_fall_ps = margin_fall_ps
end
print normal_rise_ps margin_rise_ps select_rise_ps normal_fall_ps margin_fall_ps select_fall_ps

* Each setting is judged 5.5 ns into it with wl_on low and 9.5 ns into it with wl_on high. The expected
* levels, one entry a setting: normal, margin, blank margin, both pins high.
let expect_margin_range = vector(4) * 0
let expect_margin_range[1] = 1
let expect_blank_range = vector(4) * 0
let expect_blank_range[2] = 1
let expect_blank_range[3] = 1
let expect_normal_select = 1 - expect_margin_range
let range_decode = 0
let setting = 0
repeat 4
  let settled = setting * 12n + 5.5n
  let selected = setting * 12n + 9.5n
  meas tran margin_range_v find v(margin_range) at=$&settled
  meas tran blank_range_v find v(blank_range) at=$&settled
  meas tran load_on_v find v(load_on) at=$&settled
  meas tran normal_idle_v find v(normal_select) at=$&settled
  meas tran margin_idle_v find v(margin_select) at=$&settled
  meas tran normal_select_v find v(normal_select) at=$&selected
  meas tran margin_select_v find v(margin_select) at=$&selected
  let margin_expected = expect_margin_range[setting]
  let blank_expected = expect_blank_range[setting]
  let normal_expected = expect_normal_select[setting]
  let right = (margin_expected * (margin_range_v gt high) + (1 - margin_expected) * (margin_range_v lt low))
  let right = right * (blank_expected * (blank_range_v gt high) + (1 - blank_expected) * (blank_range_v lt low))
  let right = right * (blank_expected * (load_on_v lt low) + (1 - blank_expected) * (load_on_v gt high))
  let right = right * (normal_idle_v lt low) * (margin_idle_v lt low)
  let right = right * (normal_expected * (normal_select_v gt high) + (1 - normal_expected) * (normal_select_v lt low))
  let right = right * (margin_expected * (margin_select_v gt high) + (1 - margin_expected) * (margin_select_v lt low))
  echo "setting $&setting: margin_range $&margin_range_v blank_range $&blank_range_v load_on $&load_on_v"
  echo "setting $&setting: selects idle $&normal_idle_v $&margin_idle_v, on $&normal_select_v $&margin_select_v"
  let range_decode = range_decode + right
  let setting = setting + 1
end
print range_decode
.endc
.end
