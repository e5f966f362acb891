* Dummy cells of the dummy bitline rbl
.subckt dummy_bitline rbl vdd vss
* With the two replica access devices these fourteen give rbl the sixteen access drains of bl.
* Their blocking gates sit at vdd rather than on wlb, which keeps them off the bootstrap load.
xdummy_block0 dummy_b0 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access0 rbl vss dummy_b0 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block1 dummy_b1 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access1 rbl vss dummy_b1 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block2 dummy_b2 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access2 rbl vss dummy_b2 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block3 dummy_b3 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access3 rbl vss dummy_b3 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block4 dummy_b4 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access4 rbl vss dummy_b4 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block5 dummy_b5 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access5 rbl vss dummy_b5 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block6 dummy_b6 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access6 rbl vss dummy_b6 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block7 dummy_b7 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access7 rbl vss dummy_b7 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block8 dummy_b8 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access8 rbl vss dummy_b8 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block9 dummy_b9 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access9 rbl vss dummy_b9 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block10 dummy_b10 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access10 rbl vss dummy_b10 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block11 dummy_b11 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access11 rbl vss dummy_b11 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block12 dummy_b12 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access12 rbl vss dummy_b12 vss sg13_lv_nmos w=2u l=0.13u
xdummy_block13 dummy_b13 vdd vss vss sg13_hv_nmos w=2u l=0.45u
xdummy_access13 rbl vss dummy_b13 vss sg13_lv_nmos w=2u l=0.13u
.ends dummy_bitline
