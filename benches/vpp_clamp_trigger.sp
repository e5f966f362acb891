VPP clamp trigger: time constant on a 20 us program ramp, clamped pad during a 100 ns pulse
.include ../cells/wl_shifter.spice

* What the column hangs on trig_b and trig_fast: the enable shifter supplied from trig_b with the gates
* of en_hv, and the switch's overrides, unsettled detector and weak pull-ups with what they drive.
.subckt trigger_load vpp trig_b trig_fast en vdd vss
xenable_shifter en en_hv trig_b vdd vss wl_shifter
xn4_gate vss en_hv vss vss sg13_hv_nmos w=2u l=0.45u
xp3 pg en_hv vpp vpp sg13_hv_pmos w=0.3u l=1u
xn3 pg en_hv vss vss sg13_hv_nmos w=2u l=0.45u
xp4_gate vpp pg vpp vpp sg13_hv_pmos w=350u l=0.5u ng=35
xlift pg trig_b vpp vpp sg13_hv_pmos w=20u l=0.4u ng=2
xunsettled_p unsettled trig_b vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xunsettled_n unsettled trig_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xwle_up wle_weak unsettled vdd vdd sg13_lv_pmos w=0.15u l=1u
xwle_hold wle_weak unsettled vss vss sg13_lv_nmos w=0.3u l=0.13u
xready_up ready_weak unsettled vdd vdd sg13_lv_pmos w=0.15u l=1u
xready_hold ready_weak unsettled vss vss sg13_lv_nmos w=0.3u l=0.13u
xdischarge vpp_col trig_fast vss vss sg13_hv_nmos w=10u l=0.45u
xwle_off wle_weak trig_fast vss vss sg13_hv_nmos w=1u l=0.45u
xready_off ready_weak trig_fast vss vss sg13_hv_nmos w=1u l=0.45u
xdecap vpp_col vss cap_cmim w=40u l=40u
.ends trigger_load

* vdd and en held high, as in program mode
vhold hold 0 {vdd}
rsupply hold vdd 10
cdecouple vdd 0 10p
ren hold en 1k

* program ramp of 20 us after 1 us
vramp ramp_source 0 pwl(0 0 1u 0 21u {vpp})
rramp ramp_source vpp 0.5
xdut vpp trig_b trig_fast 0 vpp_clamp
xload vpp trig_b trig_fast en vdd 0 trigger_load

* pulse, 10 ns edges and a 100 ns flat top, through 1.5 kOhm
vpulse pulse_source 0 pulse(0 {vpp} 20n 10n 10n 100n 1)
rpulse pulse_source pad 1.5k
xpulse_dut pad pulse_trig_b pulse_trig_fast 0 vpp_clamp
xpulse_load pad pulse_trig_b pulse_trig_fast en vdd 0 trigger_load

.control
save vpp trig_b pad pulse_trig_b pulse_trig_fast i(vpulse)

* pulse
tran 0.1n 300n 0 0.5n
meas tran pad_peak_v max v(pad) from=20n to=140n
meas tran pad_clamped_v find v(pad) at=125n
meas tran pulse_trig_b_v max v(pulse_trig_b) from=20n to=120n
meas tran clamp_current find i(vpulse) at=125n
meas tran pad_half when v(pad)=0.5 rise=1
meas tran fast_half when v(pulse_trig_fast)=0.5 rise=1
let trig_fast_rise_ns = (fast_half - 20n) * 1e9
let trig_fast_lag_ns = (fast_half - pad_half) * 1e9
let clamp_current_ma = -clamp_current * 1e3
let trig_b_fraction = pulse_trig_b_v / pad_peak_v
print pad_peak_v pad_clamped_v clamp_current_ma trig_b_fraction trig_fast_rise_ns trig_fast_lag_ns

* ramp; for a ramp much longer than the trigger, the lag over the slope is its time constant
tran 1n 21.5u 0 10n
let lag = v(vpp) - v(trig_b)
meas tran trig_lag_v max lag from=1u to=21u
meas tran lag_end find lag at=21u
meas tran vpp_end find v(vpp) at=21u
let trig_tau_us = lag_end / (vpp_end / 20u) * 1e6
print trig_lag_v trig_tau_us
.endc
.end
