Read timer: strobe and read window in a normal, a margin and a blank-margin read, outputs loaded as in the column
* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* three reads as the sequencer makes them; rd through 1 kOhm with 0.2 ns edges
vrd rd_source 0 pwl(0 0 2n 0 2.2n {vdd} 24n {vdd} 24.2n 0 30n 0 30.2n {vdd} 52n {vdd} 52.2n 0
+ 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0)
rrd rd_source rd 1k
* The margin range reaches the timer only through blank_range, which stays low; it goes high before the third read.
vblank blank_source 0 pwl(0 0 55n 0 55.2n {vdd})
rblank blank_source blank_range 1k

* read mode: pgm and prog low, wle high
rpgm pgm 0 1k
rprog prog 0 1k
rwle vdd wle 1k

xdut rd pgm prog wle blank_range boost pre ref_on wl_on sae vdd 0 read_timer

* wl_on: a NAND input in each of the 16 row gates and the 2 reference select gates (1u NMOS, 0.6u PMOS each)
xwl_on_n 0 wl_on 0 0 sg13_lv_nmos w=18u l=0.13u ng=18
xwl_on_p vdd wl_on vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=18
* sae: the sense amplifier's input inverter
xsae_n sae_b sae 0 0 sg13_lv_nmos w=1u l=0.13u
xsae_p sae_b sae vdd vdd sg13_lv_pmos w=2u l=0.13u
* pre: the precharge's input inverter
xpre_n pre_b pre 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpre_p pre_b pre vdd vdd sg13_lv_pmos w=1u l=0.13u
* boost: the boost's input inverter, its set device and one input of its plate gate
xboost_n boost_b boost 0 0 sg13_lv_nmos w=0.5u l=0.13u
xboost_p boost_b boost vdd vdd sg13_lv_pmos w=1u l=0.13u
xboost_set 0 boost 0 0 sg13_hv_nmos w=2u l=0.45u
xboost_gate_n 0 boost 0 0 sg13_lv_nmos w=3u l=0.13u
xboost_gate_p vdd boost vdd vdd sg13_lv_pmos w=3u l=0.13u
* ref_on: the reference word-line shifter's input inverter
xref_n ref_b ref_on 0 0 sg13_lv_nmos w=0.74u l=0.13u
xref_p ref_b ref_on vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.control
save rd sae wl_on vdd xdut.read xdut.dly xdut.end
tran 10p 102n 0 50p

meas tran supply_level find v(vdd) at=1n
let half = 0.5 * supply_level
meas tran rd_1 when v(rd)=half rise=1
meas tran rd_2 when v(rd)=half rise=2
meas tran rd_3 when v(rd)=half rise=3
meas tran sae_1 when v(sae)=half rise=1
meas tran sae_2 when v(sae)=half rise=2
meas tran sae_3 when v(sae)=half rise=3
meas tran wl_on_1 when v(wl_on)=half rise=1
meas tran wl_on_2 when v(wl_on)=half rise=2
meas tran wl_on_3 when v(wl_on)=half rise=3
meas tran wl_off_1 when v(wl_on)=half fall=1
meas tran wl_off_2 when v(wl_on)=half fall=2
meas tran wl_off_3 when v(wl_on)=half fall=3
meas tran read_1 when v(xdut.read)=half rise=1
meas tran dly_at_sae_v find v(xdut.dly) at=$&sae_1
meas tran end_at_close_v find v(xdut.end) at=$&wl_off_1

let rd_to_sae_ns = 1e9 * (sae_1 - rd_1)
let rd_to_sae_margin_ns = 1e9 * (sae_2 - rd_2)
let rd_to_sae_blank_ns = 1e9 * (sae_3 - rd_3)
let window_after_sae_ns = 1e9 * (wl_off_1 - sae_1)
let window_after_sae_margin_ns = 1e9 * (wl_off_2 - sae_2)
let window_after_sae_blank_ns = 1e9 * (wl_off_3 - sae_3)
let rd_to_wl_on_ns = 1e9 * (wl_on_1 - rd_1)
let rd_to_wl_on_margin_ns = 1e9 * (wl_on_2 - rd_2)
let rd_to_wl_on_blank_ns = 1e9 * (wl_on_3 - rd_3)
let rd_to_read_ns = 1e9 * (read_1 - rd_1)
print rd_to_sae_ns rd_to_sae_margin_ns rd_to_sae_blank_ns
print window_after_sae_ns window_after_sae_margin_ns window_after_sae_blank_ns
print rd_to_wl_on_ns rd_to_wl_on_margin_ns rd_to_wl_on_blank_ns
print rd_to_read_ns dly_at_sae_v end_at_close_v
.endc
.end
