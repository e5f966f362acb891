Precharge release after a margin-range read, then the program driver against the program current
* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* pre high for 20 ns, released by a 0.2 ns edge
vpre pre_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpre pre_source pre 1k

* program mode from 30 ns: pgm, then prog, then the cell current
vpgm pgm_source 0 pwl(0 0 30n 0 30.2n {vdd})
rpgm pgm_source pgm 1k
vprog prog_source 0 pwl(0 0 31n 0 31.2n {vdd})
rprog prog_source prog 1k

* Program current of a cell, about 100 uA from VPP. The cell is cut off (rconnect 1 TOhm) in the
* release run, where its 33 kOhm would load bl alone and unbalance the bitlines.
vcell cell_source 0 pwl(0 0 32n 0 32.2n {vpp})
rcell cell_source cell {vpp/100u}
rconnect cell bl 1e12

xprecharge pre pgm prog bl rbl vdd 0 precharge

* bitline neighbours: wiring and the reference's bitline loads
cbl bl 0 30f
crbl rbl 0 30f
xload_bl bl vdd 0 0 sg13_lv_nmos w=1u l=1.3u ng=2
xload_rbl rbl vdd 0 0 sg13_lv_nmos w=1u l=1.3u ng=2

* levels after a margin-range read of a strong cell
.ic v(bl)=0.3 v(rbl)=0.08

.control
save bl rbl pre vdd
tran 10p 26n

* 0.5 ns and 5 ns after pre crosses vdd/2
meas tran supply_level find v(vdd) at=1n
meas tran release_time when v(pre)=0.5*supply_level fall=1
let early = release_time + 0.5n
let late = release_time + 5n
meas tran bl_early find v(bl) at=$&early
meas tran rbl_early find v(rbl) at=$&early
meas tran bl_late find v(bl) at=$&late
meas tran rbl_late find v(rbl) at=$&late
let bl_abs = abs(bl_early)
let rbl_abs = abs(rbl_early)
let release_residue_mv = ((bl_abs gt rbl_abs) * bl_abs + (bl_abs le rbl_abs) * rbl_abs) * 1e3
let release_imbalance_mv = abs(bl_early - rbl_early) * 1e3
let release_imbalance_5ns_mv = abs(bl_late - rbl_late) * 1e3
print release_residue_mv release_imbalance_mv release_imbalance_5ns_mv

* program current on bl
alter rconnect = 1
tran 10p 40n
meas tran bl_program find v(bl) at=40n
let program_bl_mv = bl_program * 1e3

print program_bl_mv
.endc
.end
