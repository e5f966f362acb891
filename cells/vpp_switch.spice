* VPP switch: transmission pair, ratioed gate inverter and trigger overrides
.subckt vpp_switch vpp vpp_col en_hv trig_b trig_fast ready wle vdd vss
* transmission pair: P4 about 22 Ohm at fs_hot with pg at 0 V
* N4 carries nothing in read mode, where its gate and both terminals sit at vdd; it helps only while
* the pad is below about 2 V in program mode.
xp4 vpp_col pg vpp vpp sg13_hv_pmos w=350u l=0.5u ng=35
xn4 vpp_col en_hv vpp vss sg13_hv_nmos w=2u l=0.45u

* ratioed gate inverter, P3 about 50 times weaker than N3
* P3 is kept at L = 1 um, because a longer P3 couples the pad edge onto en_hv through its gate area
* (0.22 V on en_hv with L = 5 um).
xp3 pg en_hv vpp vpp sg13_hv_pmos w=0.3u l=1u
xn3 pg en_hv vss vss sg13_hv_nmos w=2u l=0.45u

* overrides: xlift raises about 1 pF of P4 gate within the edge, xdischarge drains vpp_col
xlift pg trig_b vpp vpp sg13_hv_pmos w=20u l=0.4u ng=2
xdischarge vpp_col trig_fast vss vss sg13_hv_nmos w=10u l=0.45u
xwle_off wle_weak trig_fast vss vss sg13_hv_nmos w=1u l=0.45u
xready_off ready_weak trig_fast vss vss sg13_hv_nmos w=1u l=0.45u

* trigger not yet charged, minimum size
* The column is held off while trig_b is low, not only while trig_fast is high, because trig_fast dies
* with the pad: every access gate would otherwise switch, and inject charge into the cells, at both edges of a pulse.
xunsettled_p unsettled trig_b vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xunsettled_n unsettled trig_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* weak pull-ups that the overrides beat
xwle_up wle_weak unsettled vdd vdd sg13_lv_pmos w=0.15u l=1u
xwle_hold wle_weak unsettled vss vss sg13_lv_nmos w=0.3u l=0.13u
xready_up ready_weak unsettled vdd vdd sg13_lv_pmos w=0.15u l=1u
xready_hold ready_weak unsettled vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffers: wle drives three gates in the read timer, ready one logic input
xwle_inv_n wle_b wle_weak vss vss sg13_lv_nmos w=0.5u l=0.13u
xwle_inv_p wle_b wle_weak vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xwle_n wle wle_b vss vss sg13_lv_nmos w=1u l=0.13u
xwle_p wle wle_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xready_inv_n ready_b ready_weak vss vss sg13_lv_nmos w=0.5u l=0.13u
xready_inv_p ready_b ready_weak vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xready_n ready ready_b vss vss sg13_lv_nmos w=1u l=0.13u
xready_p ready ready_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* vpp_col decoupling, 2.4 pF: holds the pad edge coupled through P4 to 40 mV (0.14 V without it)
xdecap vpp_col vss cap_cmim w=40u l=40u
.ends vpp_switch
