* Two-range read reference: rppd legs with replica cell devices, and the bitline loads
.subckt reference ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd vss
* the select gates, range decode and dummy cells are leaf cells of their own

* normal leg, 95 kOhm in four segments, then the bitcell's devices
* The leg is kept at minimum width. Its capacitance takes part of the latch kickback on rbl, and at
* 1 um width it moved the normal trip up by 8 %.
xnormal_r1 ref_top normal_leg1 vss rppd w=0.5u l=45.7u b=0
xnormal_r2 normal_leg1 normal_leg2 vss rppd w=0.5u l=45.7u b=0
xnormal_r3 normal_leg2 normal_leg3 vss rppd w=0.5u l=45.7u b=0
xnormal_r4 normal_leg3 normal_fa vss rppd w=0.5u l=45.7u b=0
xnormal_block normal_b wlb normal_fa vss sg13_hv_nmos w=2u l=0.45u
xnormal_access rbl normal_select normal_b vss sg13_lv_nmos w=2u l=0.13u

* margin leg, 10.5 kOhm in two segments, then the bitcell's devices
* The segments are 20.25 um rather than the 19.1 um of a 10 kOhm leg, which centres the margin trip's mismatch
* spread in its 8 to 13 kOhm window at both sf_cold and fs_hot.
xmargin_r1 ref_top margin_leg1 vss rppd w=1u l=20.25u b=0
xmargin_r2 margin_leg1 margin_fa vss rppd w=1u l=20.25u b=0
xmargin_block margin_b wlb margin_fa vss sg13_hv_nmos w=2u l=0.45u
xmargin_access rbl margin_select margin_b vss sg13_lv_nmos w=2u l=0.13u

* dummy segments at both ends of the leg array, shorted to vss
xdummy_r1 vss vss vss rppd w=0.5u l=45.7u b=0
xdummy_r2 vss vss vss rppd w=0.5u l=45.7u b=0

* bitline loads, about 3.5 kOhm at ss_cold, long for matching; off in the blank-margin range
xload_bl bl load_on vss vss sg13_lv_nmos w=1u l=1.3u ng=2
xload_rbl rbl load_on vss vss sg13_lv_nmos w=1u l=1.3u ng=2

* margin loads, about 1 kOhm in all with the bitline loads
xmargin_load_bl bl margin_range vss vss sg13_lv_nmos w=2.5u l=1.3u ng=5
xmargin_load_rbl rbl margin_range vss vss sg13_lv_nmos w=2.5u l=1.3u ng=5

* Blank-margin loads: six equal units on each bitline, two of bl's on against all six of rbl's, with bl's four
* idle units keeping their drains so that both bitlines carry the same drain junctions (the channels of the
* six units that are on add more capacitance to rbl in this range). At the strobe the latch kicks both
* bitlines up by about 0.1 V and rbl, at a third of bl's impedance, recovers first, which moves the trip
* above the DC ratio's (39 % at a ratio of 3.5 on the schematic), so the ratio is 3 rather than 3.5.
xblank_load_bl bl blank_range vss vss sg13_lv_nmos w=1u l=7u ng=2
xblank_idle_bl bl vss vss vss sg13_lv_nmos w=2u l=7u ng=4
xblank_load_rbl rbl blank_range vss vss sg13_lv_nmos w=3u l=7u ng=6
.ends reference
