* Access-gate driver of one row: wl = row and wl_on
.subckt row_gate row wl_on wl vdd vss
xnand_na nand_out row  mid vss sg13_lv_nmos w=1u l=0.13u
xnand_nb mid      wl_on vss vss sg13_lv_nmos w=1u l=0.13u
xnand_pa nand_out row  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnand_pb nand_out wl_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* output inverter drives one access gate and its wire
xinv_n wl nand_out vss vss sg13_lv_nmos w=0.74u l=0.13u
xinv_p wl nand_out vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends row_gate
