* Gate-driven VPP clamp with its RC trigger
.subckt vpp_clamp vpp trig_b trig_fast vss
* trigger: about 320 kOhm and 3 pF, 1 us, over 20 times the 0.1 to 0.13 pF load on trig_b
xtrig_r vpp trig_b vss rppd w=0.5u l=52u b=11
xtrig_c trig_b vss cap_cmim w=45u l=45u

* clamp gate driver, supplied from the pad; charges the clamp gate within the 10 ns edge
xdrive_p gate trig_b vpp vpp sg13_hv_pmos w=10u l=0.4u ng=2
xdrive_n gate trig_b vss vss sg13_hv_nmos w=2u l=0.45u

* clamp: holds the pad near 0.9 V against 3.3 V through 1.5 kOhm
xclamp vpp gate vss vss sg13_hv_nmos w=200u l=0.45u ng=20

* override driver: small, so trig_fast is up before the clamp gate; drives three 1 to 10 um gates
xfast_p trig_fast trig_b vpp vpp sg13_hv_pmos w=2u l=0.4u
xfast_n trig_fast trig_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends vpp_clamp
