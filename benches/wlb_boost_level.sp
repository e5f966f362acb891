Boosted wlb level 8 ns after boost rises, wlb loaded with the column's eighteen blocking gates
.include ../cells/wlb_boost.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* boost from the read timer's output inverter, its input falling in 0.2 ns through 1 kOhm
vread read_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
rread read_source read_b 1k
xboost_n boost read_b 0 0 sg13_lv_nmos w=1u l=0.13u
xboost_p boost read_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* The operating point holds wlb at vdd through the hold switch and the plate at vss, which is the idle
* state the column starts each read from.
xdut boost boost_hv wlb vdd 0 wlb_boost

* sixteen bitcell blocking gates and the reference's two replica blocking gates, their other terminals low
xload0 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload1 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload2 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload3 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload4 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload5 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload6 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload7 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload8 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload9 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload10 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload11 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload12 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload13 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload14 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload15 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload16 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u
xload17 0 wlb 0 0 sg13_hv_nmos w=2u l=0.45u

.control
save vdd boost wlb
tran 10p 11n 0 20p
meas tran supply_v find v(vdd) at=1.9n
meas tran wlb_idle_v find v(wlb) at=1.9n
let half = 0.5 * supply_v
let boosted = 1.5 * supply_v
meas tran boost_half when v(boost)=half rise=1
let sense_time = boost_half + 8n
meas tran wlb_sense_v find v(wlb) at=sense_time
meas tran wlb_peak_v max v(wlb) from=2n to=11n
meas tran boost_to_wlb trig v(boost) val=half rise=1 targ v(wlb) val=boosted rise=1
let wlb_boost_ratio = wlb_sense_v / supply_v
let boost_to_wlb_ns = 1e9 * boost_to_wlb
print supply_v wlb_idle_v wlb_sense_v wlb_peak_v wlb_boost_ratio boost_to_wlb_ns
.endc
.end
