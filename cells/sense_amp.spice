* Sense amplifier: PMOS-input strobed latch and output latch
.subckt sense_amp sae bl rbl dout vdd vss
xsae_inv_n sae_b sae vss vss sg13_lv_nmos w=1u l=0.13u
xsae_inv_p sae_b sae vdd vdd sg13_lv_pmos w=2u l=0.13u

* late strobe, about 2 ns after sae
xlate1_n late_a sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate1_p late_a sae_b vdd vdd sg13_lv_pmos w=0.3u l=2u
xlate2_n late_b late_a vss vss sg13_lv_nmos w=0.5u l=2u
xlate2_p late_b late_a vdd vdd sg13_lv_pmos w=1u l=0.13u

* two-step tail
* The inputs sit near ground, so a full tail would run the input pair at a large overdrive and low gm/I,
* and the latch devices' mismatch would reach the input almost undivided. We integrate on a current-limited
* tail first and switch in the strong tail with the late strobe.
xtail      tail sae_b  vdd vdd sg13_lv_pmos w=2u l=0.5u
xtail_late tail late_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* input pair, inputs at 0 to 120 mV
xin_bl  x_bl  bl  tail vdd sg13_lv_pmos w=16u l=0.5u ng=4
xin_rbl x_rbl rbl tail vdd sg13_lv_pmos w=16u l=0.5u ng=4

* regenerative pair; out_p rises when bl is above rbl
xlatch_pn out_n out_p x_bl  vdd sg13_lv_pmos w=4u l=0.2u
xlatch_pp out_p out_n x_rbl vdd sg13_lv_pmos w=4u l=0.2u
xlatch_nn out_n out_p vss vss sg13_lv_nmos w=2u l=0.5u
xlatch_np out_p out_n vss vss sg13_lv_nmos w=2u l=0.5u

* reset while sae is low
xreset_xbl  x_bl  sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_xrbl x_rbl sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_on   out_n sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_op   out_p sae_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* output latch: NOR pair holds dout while both latch outputs are low
xset_na   hold_b out_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xset_nb   hold_b hold  vss vss sg13_lv_nmos w=0.5u l=0.13u
xset_pa   set_mid out_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xset_pb   hold_b hold set_mid vdd sg13_lv_pmos w=2u l=0.13u
xclear_na hold out_n  vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_nb hold hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xclear_pa clear_mid out_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xclear_pb hold hold_b clear_mid vdd sg13_lv_pmos w=2u l=0.13u
xdout_n dout hold_b vss vss sg13_lv_nmos w=1u l=0.13u
xdout_p dout hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends sense_amp
