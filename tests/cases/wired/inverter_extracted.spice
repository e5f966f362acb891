* inverter, extracted by Magic
.subckt inverter in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X1 out in vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
Cw0 in out 2.5e-17
Cw1 out vss 1.2e-15
.ends inverter
