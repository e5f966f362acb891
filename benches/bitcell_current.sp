Bitcell read current and path resistance with a 30 kOhm fuse, blocking gate boosted and bl held near 80 mV
.include ../cells/bitcell.spice
.include ../benches/antifuse.spice

* supply and the fuse top, read through a zero-volt source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vsense vdd wlp 0
xfuse wlp fa antifuse r=30k

* boosted blocking gate and access gate through 1 kOhm
vwlb wlb_source 0 {1.8 * vdd}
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
.endc
.end
