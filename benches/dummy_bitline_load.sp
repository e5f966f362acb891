Capacitance of rbl on the dummy bitline against bl on fourteen bitcells, idle
.include ../cells/bitcell.spice
.include ../cells/dummy_bitline.spice

* idle column: access gates low, blocking gates on wlb at vdd, fuse ends low through 1 TOhm
vsupply vdd 0 {vdd}
vwlb wlb_source 0 {vdd}
rwlb wlb_source wlb 1k

* one ramp of 0.2 V in 1 ns, about the bitlines' range in a read, onto both bitlines through 100 Ohm each
vramp ramp 0 pwl(0 0 0.5n 0 1.5n 0.2 3n 0.2)
rfeed_bl ramp bl_feed 100
vsense_bl bl_feed bl 0
rfeed_rbl ramp rbl_feed 100
vsense_rbl rbl_feed rbl 0

xcell0 fa0 wlb 0 bl 0 bitcell
rfa0 fa0 0 1e12
xcell1 fa1 wlb 0 bl 0 bitcell
rfa1 fa1 0 1e12
xcell2 fa2 wlb 0 bl 0 bitcell
rfa2 fa2 0 1e12
xcell3 fa3 wlb 0 bl 0 bitcell
rfa3 fa3 0 1e12
xcell4 fa4 wlb 0 bl 0 bitcell
rfa4 fa4 0 1e12
xcell5 fa5 wlb 0 bl 0 bitcell
rfa5 fa5 0 1e12
xcell6 fa6 wlb 0 bl 0 bitcell
rfa6 fa6 0 1e12
xcell7 fa7 wlb 0 bl 0 bitcell
rfa7 fa7 0 1e12
xcell8 fa8 wlb 0 bl 0 bitcell
rfa8 fa8 0 1e12
xcell9 fa9 wlb 0 bl 0 bitcell
rfa9 fa9 0 1e12
xcell10 fa10 wlb 0 bl 0 bitcell
rfa10 fa10 0 1e12
xcell11 fa11 wlb 0 bl 0 bitcell
rfa11 fa11 0 1e12
xcell12 fa12 wlb 0 bl 0 bitcell
rfa12 fa12 0 1e12
xcell13 fa13 wlb 0 bl 0 bitcell
rfa13 fa13 0 1e12
xdummy rbl vdd 0 dummy_bitline

.control
save bl rbl i(vsense_bl) i(vsense_rbl)
tran 5p 3n 0 5p
* charge taken in over the ramp, which dwarfs the off devices' leakage
meas tran bl_charge integ i(vsense_bl) from=0.4n to=2n
meas tran rbl_charge integ i(vsense_rbl) from=0.4n to=2n
meas tran bl_start find v(bl) at=0.4n
meas tran bl_end find v(bl) at=2n
meas tran rbl_start find v(rbl) at=0.4n
meas tran rbl_end find v(rbl) at=2n
let bl_cap_ff = 1e15 * bl_charge / (bl_end - bl_start)
let rbl_cap_ff = 1e15 * rbl_charge / (rbl_end - rbl_start)
let rbl_minus_bl_ff = rbl_cap_ff - bl_cap_ff
let rbl_load_ratio = rbl_cap_ff / bl_cap_ff
print bl_cap_ff rbl_cap_ff rbl_minus_bl_ff rbl_load_ratio
.endc
.end
