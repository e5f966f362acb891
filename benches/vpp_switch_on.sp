VPP switch on in program mode: P4's resistance at 4 mA from a 3.3 V pad
.include ../cells/wl_shifter.spice

* supplies: VDD, and the pad ramped to VPP in 2 us
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vpad pad 0 pwl(0 0 0.2u 0 2.2u {vpp})
rpad pad vpp 0.5

* en from VDD through the enable shifter, supplied from trig_b as in the column
vtrigger trigger_source 0 pwl(0 0 0.2u 0 2.2u {vpp})
rtrigger trigger_source trig_b 1k
ven en_source 0 {vdd}
ren en_source en 1k
xenable_shifter en en_hv trig_b vdd 0 wl_shifter
vfast fast_source 0 0
rfast fast_source trig_fast 1k

xswitch vpp vpp_col en_hv trig_b trig_fast ready wle vdd 0 vpp_switch

* column load: program current of the selected fuse once vpp_col is up, and the word-line shifters
vsense vpp_col load 0
bprogram load 0 i=4m*tanh(v(load)/0.1)
xrow0 vdd wlp0 load vdd 0 wl_shifter
xrow1 0 wlp1 load vdd 0 wl_shifter
xrow2 0 wlp2 load vdd 0 wl_shifter
xrow3 0 wlp3 load vdd 0 wl_shifter
xrow4 0 wlp4 load vdd 0 wl_shifter
xrow5 0 wlp5 load vdd 0 wl_shifter
xrow6 0 wlp6 load vdd 0 wl_shifter
xrow7 0 wlp7 load vdd 0 wl_shifter
xrow8 0 wlp8 load vdd 0 wl_shifter
xrow9 0 wlp9 load vdd 0 wl_shifter
xrow10 0 wlp10 load vdd 0 wl_shifter
xrow11 0 wlp11 load vdd 0 wl_shifter
xrow12 0 wlp12 load vdd 0 wl_shifter
xrow13 0 wlp13 load vdd 0 wl_shifter
xrow14 0 wlp14 load vdd 0 wl_shifter
xrow15 0 wlp15 load vdd 0 wl_shifter
xreference_shifter 0 ref_top load vdd 0 wl_shifter
cfuse wlp0 0 2f

* wle: gates of the read timer's window and program gates; ready: the sequencer's input inverter
xwindow_n 0 wle 0 0 sg13_lv_nmos w=1.5u l=0.13u
xwindow_p vdd wle vdd vdd sg13_lv_pmos w=1u l=0.13u
xprogram_n 0 wle 0 0 sg13_lv_nmos w=1.5u l=0.13u
xprogram_p vdd wle vdd vdd sg13_lv_pmos w=1u l=0.13u
xready_n 0 ready 0 0 sg13_lv_nmos w=0.74u l=0.13u
xready_p vdd ready vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.control
save vpp vpp_col en_hv xswitch.pg wle ready i(vsense)
tran 2n 4u

* pad settled at 3.3 V
meas tran pad_level find v(vpp) at=4u
meas tran column_level find v(vpp_col) at=4u
meas tran column_current find i(vsense) at=4u
meas tran gate_level find v(xswitch.pg) at=4u
meas tran enable_level find v(en_hv) at=4u
meas tran wle_level find v(wle) at=4u
meas tran ready_level find v(ready) at=4u
let p4_ohm = (pad_level - column_level) / column_current
let vpp_drop_mv = (pad_level - column_level) * 1e3
let load_ma = column_current * 1e3
let pg_mv = gate_level * 1e3
print p4_ohm vpp_drop_mv load_ma pg_mv enable_level wle_level ready_level
.endc
.end
