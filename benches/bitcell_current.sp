Bitcell read current and path resistance at a 30 kOhm and a 1 kOhm fuse, blocking gate boosted, bl near 80 mV
.include ../cells/bitcell.spice
.include ../benches/antifuse.spice
.param rfuse=30k
.param wlb_level={1.8 * vdd}

* supply and the fuse top, read through a zero-volt source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsense vdd wlp 0
xfuse wlp fa antifuse r={rfuse}

* boosted blocking gate and access gate through 1 kOhm
vwlb wlb_source 0 {wlb_level}
rwlb wlb_source wlb 1k
vwl wl_source 0 {vdd}
rwl wl_source wl 1k

* bitline held near 80 mV through 100 Ohm, as the load mirror does in a read
vbl bl_source 0 80m
rbl bl_source bl 100

xcell fa wlb wl bl 0 bitcell

.control
op
let cell_current_ua = 1e6 * i(vsense)
let path_kohm = (v(fa) - v(bl)) / i(vsense) / 1000
let block_kohm = (v(fa) - v(xcell.b)) / i(vsense) / 1000
let access_kohm = (v(xcell.b) - v(bl)) / i(vsense) / 1000
let bl_mv = 1000 * v(bl)
print cell_current_ua path_kohm block_kohm access_kohm bl_mv

* The path is largest at a strong cell's current. wlb is held at 2.04 V, its level at sense time in the
* column at ss_cold, the corner with the least boost.
alterparam rfuse = 1k
alterparam wlb_level = 2.04
reset
op
let strong_current_ua = 1e6 * i(vsense)
let strong_path_kohm = (v(fa) - v(bl)) / i(vsense) / 1000
let strong_block_kohm = (v(fa) - v(xcell.b)) / i(vsense) / 1000
let strong_access_kohm = (v(xcell.b) - v(bl)) / i(vsense) / 1000
print strong_current_ua strong_path_kohm strong_block_kohm strong_access_kohm
.endc
.end
