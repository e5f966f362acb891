* Read timer: self-timed read window and strobe from the rising edge of rd
.subckt read_timer rd pgm prog wle blank_range boost pre ref_on wl_on sae vdd vss
* read request, blocked in program mode
xpgm_n pgm_b pgm vss vss sg13_lv_nmos w=0.5u l=0.13u
xpgm_p pgm_b pgm vdd vdd sg13_lv_pmos w=1u l=0.13u
xreq_na read_b rd    req_mid vss sg13_lv_nmos w=1u l=0.13u
xreq_nb req_mid pgm_b vss   vss sg13_lv_nmos w=1u l=0.13u
xreq_pa read_b rd    vdd vdd sg13_lv_pmos w=1u l=0.13u
xreq_pb read_b pgm_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xread_n read read_b vss vss sg13_lv_nmos w=1u l=0.13u
xread_p read read_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* output drivers
xboost_n boost read_b vss vss sg13_lv_nmos w=1u l=0.13u
xboost_p boost read_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xref_n ref_on read_b vss vss sg13_lv_nmos w=1u l=0.13u
xref_p ref_on read_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xpre_n pre read vss vss sg13_lv_nmos w=1u l=0.13u
xpre_p pre read vdd vdd sg13_lv_pmos w=2u l=0.13u

* strobe delay: charged through the resistor, reset at once by the NMOS
* An rppd and cmim delay holds rd to sae within 6 to 12 ns over corners, where a gate chain would spread twice as wide.
xdly_p dly_top read_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* Both resistors are drawn with seven bends: l is one of eight segments, and with the bends' own length
* their effective length is the straight strip's 90 um (90.009 um).
xdly_r dly_top dly vss rppd w=0.5u l=10.615u b=7
xdly_n dly read_b vss vss sg13_lv_nmos w=1u l=0.13u
xdly_c dly vss cap_cmim w=12u l=12u
* In the blank-margin range a second cmim joins dly, so that bl, on a load near 20 kOhm, has settled by the
* strobe: sae comes 18 to 27.5 ns after rd over the corners instead of 7 to 11.3 ns. Its bottom plate is
* switched to vss rather than its top plate to dly, because an NMOS in series with dly would stop charging
* it below the inverter's threshold at 1.08 V.
xdly_slow_c dly dly_slow cap_cmim w=16u l=16u
xdly_slow_on dly_slow blank_range vss vss sg13_lv_nmos w=2u l=0.13u
xdly_inv1_n dly_b dly vss vss sg13_lv_nmos w=0.5u l=0.13u
xdly_inv1_p dly_b dly vdd vdd sg13_lv_pmos w=1u l=0.13u

* sae = read and delayed read
xsae_na sae_b read   sae_mid vss sg13_lv_nmos w=1u l=0.13u
xsae_nb sae_mid dly_b_b vss vss sg13_lv_nmos w=1u l=0.13u
xsae_pa sae_b read   vdd vdd sg13_lv_pmos w=1u l=0.13u
xsae_pb sae_b dly_b_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xdly_inv2_n dly_b_b dly_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdly_inv2_p dly_b_b dly_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xsae_n sae sae_b vss vss sg13_lv_nmos w=1u l=0.13u
xsae_p sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* end of the read window, about 3 to 5 ns after sae
* The window must outlast the latch by at least 1 ns at every corner, because the cell and reference
* currents hold the input difference until the latch has resolved; an RC tracks the strobe delay.
xend_p end_top sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xend_r end_top end vss rppd w=0.5u l=10.615u b=7
xend_n end sae_b vss vss sg13_lv_nmos w=1u l=0.13u
xend_c end vss cap_cmim w=8u l=8u
xend_inv_n end_b end vss vss sg13_lv_nmos w=0.5u l=0.13u
xend_inv_p end_b end vdd vdd sg13_lv_pmos w=1u l=0.13u

* read window: read and not end and wle
xwin_na window_b read  win_m1 vss sg13_lv_nmos w=1.5u l=0.13u
xwin_nb win_m1   end_b win_m2 vss sg13_lv_nmos w=1.5u l=0.13u
xwin_nc win_m2   wle   vss    vss sg13_lv_nmos w=1.5u l=0.13u
xwin_pa window_b read  vdd vdd sg13_lv_pmos w=1u l=0.13u
xwin_pb window_b end_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xwin_pc window_b wle   vdd vdd sg13_lv_pmos w=1u l=0.13u

* program pulse: pgm and prog and wle
xprog_na program_b pgm  prog_m1 vss sg13_lv_nmos w=1.5u l=0.13u
xprog_nb prog_m1   prog prog_m2 vss sg13_lv_nmos w=1.5u l=0.13u
xprog_nc prog_m2   wle  vss     vss sg13_lv_nmos w=1.5u l=0.13u
xprog_pa program_b pgm  vdd vdd sg13_lv_pmos w=1u l=0.13u
xprog_pb program_b prog vdd vdd sg13_lv_pmos w=1u l=0.13u
xprog_pc program_b wle  vdd vdd sg13_lv_pmos w=1u l=0.13u

* wl_on = window or program pulse; drives the 16 row gates and the two reference select gates
xwl_na wl_on window_b  wl_mid vss sg13_lv_nmos w=2u l=0.13u
xwl_nb wl_mid program_b vss   vss sg13_lv_nmos w=2u l=0.13u
xwl_pa wl_on window_b  vdd vdd sg13_lv_pmos w=2u l=0.13u
xwl_pb wl_on program_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends read_timer
