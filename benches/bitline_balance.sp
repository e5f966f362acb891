Idle leakage of a dummy cell on rbl against a bitcell on bl
.include ../cells/bitcell.spice
.include ../cells/dummy_bitline.spice

* Both bitlines held at 0.2 V, about their level at the strobe. The sixteen bitcells sit as in an idle
* column: access gates low, blocking gates on wlb at vdd, and the fuse ends at vss as a deselected row's
* word line holds them.
vbl bl 0 0.2
vrbl rbl 0 0.2
vwlb wlb 0 {vdd}
vsupply vdd 0 {vdd}

xcell0 0 wlb 0 bl 0 bitcell
xcell1 0 wlb 0 bl 0 bitcell
xcell2 0 wlb 0 bl 0 bitcell
xcell3 0 wlb 0 bl 0 bitcell
xcell4 0 wlb 0 bl 0 bitcell
xcell5 0 wlb 0 bl 0 bitcell
xcell6 0 wlb 0 bl 0 bitcell
xcell7 0 wlb 0 bl 0 bitcell
xcell8 0 wlb 0 bl 0 bitcell
xcell9 0 wlb 0 bl 0 bitcell
xcell10 0 wlb 0 bl 0 bitcell
xcell11 0 wlb 0 bl 0 bitcell
xcell12 0 wlb 0 bl 0 bitcell
xcell13 0 wlb 0 bl 0 bitcell
xcell14 0 wlb 0 bl 0 bitcell
xcell15 0 wlb 0 bl 0 bitcell
xdummy rbl vdd 0 dummy_bitline

.control
op
* currents into each bitline, per cell: sixteen bitcells on bl, fourteen dummies on rbl
let bitcell_leak = -i(vbl) / 16
let dummy_leak = -i(vrbl) / 14
let bitcell_leak_na = 1e9 * bitcell_leak
let dummy_leak_na = 1e9 * dummy_leak
let dummy_leak_ratio = dummy_leak / bitcell_leak
print bitcell_leak_na dummy_leak_na dummy_leak_ratio
.endc
.end
