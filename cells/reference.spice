* Two-range read reference with bitline loads and dummy bitline
.subckt reference ref_top wlb rwl margin bl rbl vdd vss

* range decode
xrange_inv_n normal_range margin vss vss sg13_lv_nmos w=0.74u l=0.13u
xrange_inv_p normal_range margin vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xrange_buf_n margin_range normal_range vss vss sg13_lv_nmos w=0.74u l=0.13u
xrange_buf_p margin_range normal_range vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* Both select gates copy the row gate, so the replica access gate rises with the selected cell's.
xnormal_nand_na normal_nand rwl normal_mid vss sg13_lv_nmos w=1u l=0.13u
xnormal_nand_nb normal_mid normal_range vss vss sg13_lv_nmos w=1u l=0.13u
xnormal_nand_pa normal_nand rwl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnormal_nand_pb normal_nand normal_range vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnormal_inv_n normal_select normal_nand vss vss sg13_lv_nmos w=0.74u l=0.13u
xnormal_inv_p normal_select normal_nand vdd vdd sg13_lv_pmos w=1.12u l=0.13u

xmargin_nand_na margin_nand rwl margin_mid vss sg13_lv_nmos w=1u l=0.13u
xmargin_nand_nb margin_mid margin_range vss vss sg13_lv_nmos w=1u l=0.13u
xmargin_nand_pa margin_nand rwl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmargin_nand_pb margin_nand margin_range vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmargin_inv_n margin_select margin_nand vss vss sg13_lv_nmos w=0.74u l=0.13u
xmargin_inv_p margin_select margin_nand vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* normal leg, 95 kOhm in four segments, then the bitcell's devices
* The leg is kept at minimum width. Its capacitance takes part of the latch kickback on rbl, and at
* 1 um width it moved the normal trip up by 8 %.
xnormal_r1 ref_top normal_leg1 vss rppd w=0.5u l=45.7u b=0
xnormal_r2 normal_leg1 normal_leg2 vss rppd w=0.5u l=45.7u b=0
xnormal_r3 normal_leg2 normal_leg3 vss rppd w=0.5u l=45.7u b=0
xnormal_r4 normal_leg3 normal_fa vss rppd w=0.5u l=45.7u b=0
xnormal_block normal_b wlb normal_fa vss sg13_hv_nmos w=2u l=0.45u
xnormal_access rbl normal_select normal_b vss sg13_lv_nmos w=2u l=0.13u

* margin leg, 10 kOhm in two segments, then the bitcell's devices
xmargin_r1 ref_top margin_leg1 vss rppd w=1u l=19.1u b=0
xmargin_r2 margin_leg1 margin_fa vss rppd w=1u l=19.1u b=0
xmargin_block margin_b wlb margin_fa vss sg13_hv_nmos w=2u l=0.45u
xmargin_access rbl margin_select margin_b vss sg13_lv_nmos w=2u l=0.13u

* bitline loads, about 3.5 kOhm at ss_cold, long for matching
xload_bl bl vdd vss vss sg13_lv_nmos w=1u l=1.3u ng=2
xload_rbl rbl vdd vss vss sg13_lv_nmos w=1u l=1.3u ng=2

* margin loads, about 1 kOhm in all with the bitline loads
xmargin_load_bl bl margin_range vss vss sg13_lv_nmos w=2.5u l=1.3u ng=5
xmargin_load_rbl rbl margin_range vss vss sg13_lv_nmos w=2.5u l=1.3u ng=5

* Dummy cells: the two leg access devices and these fourteen give rbl the sixteen access drains of bl.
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
.ends reference
