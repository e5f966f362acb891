* Word-line level shifter: vdd-level input, output swings 0 to vhi
.subckt wl_shifter in out vhi vdd vss
* input inverter, vdd domain
xinv_n inb in vss vss sg13_lv_nmos w=0.74u l=0.13u
xinv_p inb in vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* pull-downs: 1.08 V gate drive must overpower the keeper at 3.3 V, sf_cold
xdown_set   x in  vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xdown_reset y inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* weak cross-coupled keepers, sized for program mode
xkeep_x x y vhi vhi sg13_hv_pmos w=0.3u l=1.5u
xkeep_y y x vhi vhi sg13_hv_pmos w=0.3u l=1.5u

* output inverter: the PMOS sources up to 200 uA of read current from vpp_col at 1.08 V
xout_p out x vhi vhi sg13_hv_pmos w=40u l=0.4u ng=8
xout_n out x vss vss sg13_hv_nmos w=2u l=0.45u
.ends wl_shifter
