* Stand-in cells for tests of the wlb_boost_level measurement: switch-like kit devices and an ideal bootstrap
* wlb steps from vdd to (1 + gain) vdd once boost, delayed by delay_ns on a matched line, passes vdd/2
.param gain=0.8 delay_ns=1

.subckt sg13_lv_nmos d g s b w=1u l=0.13u
bchannel d s i = {w} * 1e3 * max(v(g, s) - 0.4, 0) * tanh(v(d, s) / 0.1)
rleak d s 1g
cgate g s 1f
cdrain d s 1f
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u
bchannel s d i = {w} * 1e3 * max(v(s, g) - 0.4, 0) * tanh(v(s, d) / 0.1)
rleak s d 1g
cgate g s 1f
cdrain d s 1f
.ends sg13_lv_pmos

.subckt sg13_hv_nmos d g s b w=1u l=0.45u
cgate g s {w * l * 5e-3}
.ends sg13_hv_nmos

* The line halves boost, so the step comes at vdd/4 on its far end.
.subckt wlb_boost boost boost_hv wlb vdd vss
ecopy copy vss boost vss 1
rsend copy line_in 50
tline line_in vss late vss z0=50 td={delay_ns * 1e-9}
rend late vss 50
bideal ideal vss v = v(vdd) * (1 + gain * 0.5 * (1 + tanh((v(late) - v(vdd) / 4) / 0.01)))
rout ideal wlb 100
.ends wlb_boost
