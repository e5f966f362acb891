* two-finger inverter and a lone device, as Magic writes them
.subckt pair in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=1u l=0.13u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=0.5p pd=4u as=0.5p ps=4u w=2u l=0.13u pre_layout=0
X3 out vdd vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
Cw0 out vss 1.5e-15
.ends pair
