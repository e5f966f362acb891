* Stand-ins for the reference_leg bench's cells: ideal legs and cell path, blank-margin loads of known value
.param blank_bl_load=20k blank_rbl_load=7k

.subckt wl_shifter in out vhi vdd vss
bout drive vss v=v(vhi) * (v(in) > 0.5 * v(vdd))
rout drive out 100
.ends wl_shifter

.subckt bitcell fa wlb wl bl vss
gpath fa bl cur=v(fa, bl) * v(wl) / 1.2 / 3k
.ends bitcell

.subckt reference ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd vss
rnormal ref_top normal_fa 93k
gnormal_path normal_fa rbl cur=v(normal_fa, rbl) * v(normal_select) / 1.2 / 3k
rmargin ref_top margin_fa 10.5k
gmargin_path margin_fa rbl cur=v(margin_fa, rbl) * v(margin_select) / 1.2 / 3k
gmain_bl bl vss cur=v(bl) * v(load_on) / 1.2 / 3.5k
gmain_rbl rbl vss cur=v(rbl) * v(load_on) / 1.2 / 3.5k
gblank_bl bl vss cur=v(bl) * v(blank_range) / 1.2 / {blank_bl_load}
gblank_rbl rbl vss cur=v(rbl) * v(blank_range) / 1.2 / {blank_rbl_load}
.ends reference
