Word-line shifter driving a 1 kOhm fuse into an idle cell: read-mode select and deselect, then a program-mode flip
.include ../cells/wl_shifter.spice
.include ../cells/bitcell.spice
.include ../benches/antifuse.spice

* shifter supply: vdd in a read (mode 0), vpp in program mode (mode 1)
.param mode=0

* supplies; vpp_col comes through the VPP switch (about 30 Ohm) with its 2.4 pF decoupling
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vhigh high_source 0 {vdd + mode * (vpp - vdd)}
rhigh high_source vhi 30
chigh vhi 0 2.4p

* row select through 1 kOhm, high from 5 ns to 30 ns
vrow row_source 0 pwl(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0)
rrow row_source in 1k

xshifter in wlp vhi vdd 0 wl_shifter

* the selected row's fuse and cell after the read: wl off, wlb back at vdd, bl held by the load
xfuse wlp fa antifuse r=1k
vwlb wlb_source 0 {vdd}
rwlb wlb_source wlb 1k
rwl wl 0 1k
rbl bl 0 3.5k
cbl bl 0 100f
xcell fa wlb wl bl 0 bitcell

.control
save in wlp vhi vdd

* read mode
tran 20p 250n
meas tran supply_level find v(vdd) at=4n
let half = 0.5 * supply_level
meas tran in_rise when v(in)=half rise=1
meas tran in_fall when v(in)=half fall=1
meas tran out_rise when v(wlp)=half rise=1
meas tran out_fall when v(wlp)=half fall=1
let select_delay_ns = 1e9 * (out_rise - in_rise)
let deselect_time_ns = 1e9 * (out_fall - in_fall)
print select_delay_ns deselect_time_ns
destroy all

* program mode: vhi at vpp, the same vdd-level select must flip the shifter against its keepers
alterparam mode = 1
reset
tran 20p 250n
meas tran supply_level find v(vdd) at=4n
meas tran high_level find v(vhi) at=4n
let half = 0.5 * supply_level
meas tran in_rise when v(in)=half rise=1
meas tran in_fall when v(in)=half fall=1
meas tran out_rise when v(wlp)=0.5*high_level rise=1
meas tran out_fall when v(wlp)=0.5*high_level fall=1
meas tran wlp_high find v(wlp) at=29n
let program_select_ns = 1e9 * (out_rise - in_rise)
let program_deselect_ns = 1e9 * (out_fall - in_fall)
let program_flip = wlp_high gt 0.9 * high_level
print program_flip program_select_ns program_deselect_ns
.endc
.end
