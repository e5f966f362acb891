* Bootstrap of the blocking-gate line wlb
.subckt wlb_boost boost boost_hv wlb vdd vss
* holds wlb at vdd unless boosting; well on wlb so the boosted node never forward-biases it
xhold wlb boost_hv vdd wlb sg13_hv_pmos w=4u l=0.4u

* level shifter supplied from wlb
* The keepers are stronger than the word-line shifter's, because boost_hv must fall within a few ns from a boosted supply
* and a slow release leaves wlb floating while the shifter's crowbar drains it.
xboost_inv_n boost_b boost vss vss sg13_lv_nmos w=0.5u l=0.13u
xboost_inv_p boost_b boost vdd vdd sg13_lv_pmos w=1u l=0.13u
xset   boost_hv_b boost   vss vss sg13_hv_nmos w=2u l=0.45u
xreset boost_hv   boost_b vss vss sg13_hv_nmos w=2u l=0.45u
xkeep   boost_hv   boost_hv_b wlb wlb sg13_hv_pmos w=0.5u l=0.4u
xkeep_b boost_hv_b boost_hv   wlb wlb sg13_hv_pmos w=0.5u l=0.4u

* plate rises only once boost_hv is high, so the hold switch is off first
* The plate falls with boost itself, so wlb returns to about vdd before the hold switch closes.
xsense_p plate_req boost_hv vdd vdd sg13_hv_pmos w=1u l=0.4u
xsense_n plate_req boost_hv vss vss sg13_hv_nmos w=1u l=0.45u
xbuf_n plate_req_b plate_req vss vss sg13_lv_nmos w=0.5u l=0.13u
xbuf_p plate_req_b plate_req vdd vdd sg13_lv_pmos w=1u l=0.13u
xgate_na plate_b plate_req_b gate_mid vss sg13_lv_nmos w=3u l=0.13u
xgate_nb gate_mid boost vss vss sg13_lv_nmos w=3u l=0.13u
xgate_pa plate_b plate_req_b vdd vdd sg13_lv_pmos w=3u l=0.13u
xgate_pb plate_b boost vdd vdd sg13_lv_pmos w=3u l=0.13u
xdrive_n plate plate_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdrive_p plate plate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* boost capacitor, about 4 times the wlb load for 0.8 vdd of boost
xboost_cap wlb plate cap_cmim w=23u l=23u
.ends wlb_boost
