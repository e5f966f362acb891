* Bitline precharge and program driver
.subckt precharge pre pgm prog bl rbl vdd vss
* bl is released in program mode so the program driver alone holds it
xpre_inv_n pre_b pre vss vss sg13_lv_nmos w=0.5u l=0.13u
xpre_inv_p pre_b pre vdd vdd sg13_lv_pmos w=1u l=0.13u
xbl_nor_na pre_bl pre_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbl_nor_nb pre_bl pgm   vss vss sg13_lv_nmos w=0.5u l=0.13u
xbl_nor_pa pre_bl_mid pre_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xbl_nor_pb pre_bl pgm pre_bl_mid vdd sg13_lv_pmos w=2u l=0.13u

* ground and equalize
xground_bl  bl  pre_bl vss vss sg13_lv_nmos w=0.5u l=0.13u
xground_rbl rbl pre_bl vss vss sg13_lv_nmos w=0.5u l=0.13u
xequalize   bl  pre_bl rbl vss sg13_lv_nmos w=0.5u l=0.13u

* program enable: pgm and prog
xdrive_na drive_b pgm  drive_mid vss sg13_lv_nmos w=1u l=0.13u
xdrive_nb drive_mid prog vss    vss sg13_lv_nmos w=1u l=0.13u
xdrive_pa drive_b pgm  vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive_pb drive_b prog vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive_inv_n drive drive_b vss vss sg13_lv_nmos w=1u l=0.13u
xdrive_inv_p drive drive_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* program driver about 0.2 kOhm, and its dummy on rbl for equal bitline loads
xdriver       bl  drive vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdriver_dummy rbl vss   vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends precharge
