* Range decode and the two reference select gates
.subckt reference_select wl_on margin blank_margin normal_select margin_select margin_range blank_range load_on
+ vdd vss
* range decode: blank_margin overrides margin, so both pins high select the blank-margin range
xdecode_inv_n margin_b margin vss vss sg13_lv_nmos w=0.74u l=0.13u
xdecode_inv_p margin_b margin vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xdecode_nor_na margin_range margin_b vss vss sg13_lv_nmos w=0.74u l=0.13u
xdecode_nor_nb margin_range blank_margin vss vss sg13_lv_nmos w=0.74u l=0.13u
* the p pair in two fingers each, drawn within the row gate's p row
xdecode_nor_pa margin_nor_mid margin_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xdecode_nor_pb margin_range blank_margin margin_nor_mid vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xrange_inv_n normal_range margin_range vss vss sg13_lv_nmos w=0.74u l=0.13u
xrange_inv_p normal_range margin_range vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* blank-margin range: its unit loads on, the main load pair off
xload_inv_n load_on blank_margin vss vss sg13_lv_nmos w=0.74u l=0.13u
xload_inv_p load_on blank_margin vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xblank_inv_n blank_range load_on vss vss sg13_lv_nmos w=0.74u l=0.13u
xblank_inv_p blank_range load_on vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* Both select gates copy the row gate and hang on wl_on beside the 16 row gates, so the replica access
* gate rises and falls with the selected cell's and the reference is never cut first.
xnormal_nand_na normal_nand normal_range normal_mid vss sg13_lv_nmos w=1u l=0.13u
xnormal_nand_nb normal_mid wl_on vss vss sg13_lv_nmos w=1u l=0.13u
xnormal_nand_pa normal_nand normal_range vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnormal_nand_pb normal_nand wl_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnormal_inv_n normal_select normal_nand vss vss sg13_lv_nmos w=0.74u l=0.13u
xnormal_inv_p normal_select normal_nand vdd vdd sg13_lv_pmos w=1.12u l=0.13u

xmargin_nand_na margin_nand margin_range margin_mid vss sg13_lv_nmos w=1u l=0.13u
xmargin_nand_nb margin_mid wl_on vss vss sg13_lv_nmos w=1u l=0.13u
xmargin_nand_pa margin_nand margin_range vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmargin_nand_pb margin_nand wl_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmargin_inv_n margin_select margin_nand vss vss sg13_lv_nmos w=0.74u l=0.13u
xmargin_inv_p margin_select margin_nand vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends reference_select
