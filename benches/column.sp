OTP column read from power-up by its sequencer, two patterns in all three ranges
* Written by benches/make_column_deck.py.
* VDD and VPP ramp together in 100 ns, which fires the VPP trigger; the sequencers wait for ready.
.include ../cells/otp_column.spice
.include antifuse.spice

* supplies, VPP tied to VDD
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
rtie vdd vpp 1
* decoupling of 10 pF beside each of the two columns, as in the read benches
cdecouple vdd 0 20p

* 50 MHz clock and reset
vclock clock 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vreset reset_n 0 pwl(0 0 300n 0 300.2n {vdd})

* bridges with 0.2 ns edges and 10 ps delays
* One threshold, because an adc_bridge passes through the unknown state between two, and Verilog
* counts 0 to x and x to 1 as two rising edges of the clock.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* one input of the column: the shell sends it inverted, and a kit inverter drives the column
.subckt column_input in out vdd vss
xdriver out in vdd vss sg13g2_inv_2
.ends column_input

* column with its input drivers; pgm and prog are held low
.subckt booted_column vdd vss vpp ready dout en_in row0_in row1_in row2_in row3_in row4_in row5_in
+ row6_in row7_in row8_in row9_in row10_in row11_in row12_in row13_in row14_in row15_in rd_in
+ margin_in blank_margin_in wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10 wlp11 wlp12
+ wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15
xinput_en en_in en vdd vss column_input
xinput_row0 row0_in row0 vdd vss column_input
xinput_row1 row1_in row1 vdd vss column_input
xinput_row2 row2_in row2 vdd vss column_input
xinput_row3 row3_in row3 vdd vss column_input
xinput_row4 row4_in row4 vdd vss column_input
xinput_row5 row5_in row5 vdd vss column_input
xinput_row6 row6_in row6 vdd vss column_input
xinput_row7 row7_in row7 vdd vss column_input
xinput_row8 row8_in row8 vdd vss column_input
xinput_row9 row9_in row9 vdd vss column_input
xinput_row10 row10_in row10 vdd vss column_input
xinput_row11 row11_in row11 vdd vss column_input
xinput_row12 row12_in row12 vdd vss column_input
xinput_row13 row13_in row13 vdd vss column_input
xinput_row14 row14_in row14 vdd vss column_input
xinput_row15 row15_in row15 vdd vss column_input
xinput_rd rd_in rd vdd vss column_input
xinput_margin margin_in margin vdd vss column_input
xinput_blank_margin blank_margin_in blank_margin vdd vss column_input
rpgm pgm vss 1k
rprog prog vss 1k
xcolumn vdd vss vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12
+ row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7
+ wlp8 wlp9 wlp10 wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11
+ fa12 fa13 fa14 fa15 otp_column
.ends booted_column

* both sequencers in one co-simulation, since Icarus runs once in a process
aclock [clock reset_n] [clock_d reset_d] to_digital
asequencers [ dout_d_b ready_d_b dout_d_a ready_d_a reset_d clock_d ] [ blank_margin_d_a margin_d_a
+ rd_d_a en_d_a row_d_a15 row_d_a14 row_d_a13 row_d_a12 row_d_a11 row_d_a10 row_d_a9 row_d_a8
+ row_d_a7 row_d_a6 row_d_a5 row_d_a4 row_d_a3 row_d_a2 row_d_a1 row_d_a0 blank_margin_d_b
+ margin_d_b rd_d_b en_d_b row_d_b15 row_d_b14 row_d_b13 row_d_b12 row_d_b11 row_d_b10 row_d_b9
+ row_d_b8 row_d_b7 row_d_b6 row_d_b5 row_d_b4 row_d_b3 row_d_b2 row_d_b1 row_d_b0 data_d_a15
+ data_d_a14 data_d_a13 data_d_a12 data_d_a11 data_d_a10 data_d_a9 data_d_a8 data_d_a7 data_d_a6
+ data_d_a5 data_d_a4 data_d_a3 data_d_a2 data_d_a1 data_d_a0 weak_d_a15 weak_d_a14 weak_d_a13
+ weak_d_a12 weak_d_a11 weak_d_a10 weak_d_a9 weak_d_a8 weak_d_a7 weak_d_a6 weak_d_a5 weak_d_a4
+ weak_d_a3 weak_d_a2 weak_d_a1 weak_d_a0 leaky_d_a15 leaky_d_a14 leaky_d_a13 leaky_d_a12
+ leaky_d_a11 leaky_d_a10 leaky_d_a9 leaky_d_a8 leaky_d_a7 leaky_d_a6 leaky_d_a5 leaky_d_a4
+ leaky_d_a3 leaky_d_a2 leaky_d_a1 leaky_d_a0 data_d_b15 data_d_b14 data_d_b13 data_d_b12 data_d_b11
+ data_d_b10 data_d_b9 data_d_b8 data_d_b7 data_d_b6 data_d_b5 data_d_b4 data_d_b3 data_d_b2
+ data_d_b1 data_d_b0 weak_d_b15 weak_d_b14 weak_d_b13 weak_d_b12 weak_d_b11 weak_d_b10 weak_d_b9
+ weak_d_b8 weak_d_b7 weak_d_b6 weak_d_b5 weak_d_b4 weak_d_b3 weak_d_b2 weak_d_b1 weak_d_b0
+ leaky_d_b15 leaky_d_b14 leaky_d_b13 leaky_d_b12 leaky_d_b11 leaky_d_b10 leaky_d_b9 leaky_d_b8
+ leaky_d_b7 leaky_d_b6 leaky_d_b5 leaky_d_b4 leaky_d_b3 leaky_d_b2 leaky_d_b1 leaky_d_b0 done_d_b
+ done_d_a ] sequencers

* pattern a: 30 kOhm and blank cells in a checkerboard
areturn_a [ready_a dout_a] [ready_d_a dout_d_a] to_digital
adrive_a [ en_d_a row_d_a0 row_d_a1 row_d_a2 row_d_a3 row_d_a4 row_d_a5 row_d_a6 row_d_a7 row_d_a8
+ row_d_a9 row_d_a10 row_d_a11 row_d_a12 row_d_a13 row_d_a14 row_d_a15 rd_d_a margin_d_a
+ blank_margin_d_a ] [ en_a row0_a row1_a row2_a row3_a row4_a row5_a row6_a row7_a row8_a row9_a
+ row10_a row11_a row12_a row13_a row14_a row15_a rd_a margin_a blank_margin_a ] to_analog
aresult_a [ done_d_a data_d_a0 data_d_a1 data_d_a2 data_d_a3 data_d_a4 data_d_a5 data_d_a6 data_d_a7
+ data_d_a8 data_d_a9 data_d_a10 data_d_a11 data_d_a12 data_d_a13 data_d_a14 data_d_a15 weak_d_a0
+ weak_d_a1 weak_d_a2 weak_d_a3 weak_d_a4 weak_d_a5 weak_d_a6 weak_d_a7 weak_d_a8 weak_d_a9
+ weak_d_a10 weak_d_a11 weak_d_a12 weak_d_a13 weak_d_a14 weak_d_a15 leaky_d_a0 leaky_d_a1 leaky_d_a2
+ leaky_d_a3 leaky_d_a4 leaky_d_a5 leaky_d_a6 leaky_d_a7 leaky_d_a8 leaky_d_a9 leaky_d_a10
+ leaky_d_a11 leaky_d_a12 leaky_d_a13 leaky_d_a14 leaky_d_a15 ] [ done_a data_a0 data_a1 data_a2
+ data_a3 data_a4 data_a5 data_a6 data_a7 data_a8 data_a9 data_a10 data_a11 data_a12 data_a13
+ data_a14 data_a15 weak_a0 weak_a1 weak_a2 weak_a3 weak_a4 weak_a5 weak_a6 weak_a7 weak_a8 weak_a9
+ weak_a10 weak_a11 weak_a12 weak_a13 weak_a14 weak_a15 leaky_a0 leaky_a1 leaky_a2 leaky_a3 leaky_a4
+ leaky_a5 leaky_a6 leaky_a7 leaky_a8 leaky_a9 leaky_a10 leaky_a11 leaky_a12 leaky_a13 leaky_a14
+ leaky_a15 ] to_analog
xbooted_a vdd 0 vpp ready_a dout_a en_a row0_a row1_a row2_a row3_a row4_a row5_a row6_a row7_a
+ row8_a row9_a row10_a row11_a row12_a row13_a row14_a row15_a rd_a margin_a blank_margin_a wlp_a0
+ wlp_a1 wlp_a2 wlp_a3 wlp_a4 wlp_a5 wlp_a6 wlp_a7 wlp_a8 wlp_a9 wlp_a10 wlp_a11 wlp_a12 wlp_a13
+ wlp_a14 wlp_a15 fa_a0 fa_a1 fa_a2 fa_a3 fa_a4 fa_a5 fa_a6 fa_a7 fa_a8 fa_a9 fa_a10 fa_a11 fa_a12
+ fa_a13 fa_a14 fa_a15 booted_column
xfuse_a0 wlp_a0 fa_a0 antifuse r=30k
xfuse_a1 wlp_a1 fa_a1 antifuse r=1e12 leak=1u
xfuse_a2 wlp_a2 fa_a2 antifuse r=30k
xfuse_a3 wlp_a3 fa_a3 antifuse r=1e12 leak=1u
xfuse_a4 wlp_a4 fa_a4 antifuse r=30k
xfuse_a5 wlp_a5 fa_a5 antifuse r=1e12 leak=1u
xfuse_a6 wlp_a6 fa_a6 antifuse r=30k
xfuse_a7 wlp_a7 fa_a7 antifuse r=1e12 leak=1u
xfuse_a8 wlp_a8 fa_a8 antifuse r=30k
xfuse_a9 wlp_a9 fa_a9 antifuse r=1e12 leak=1u
xfuse_a10 wlp_a10 fa_a10 antifuse r=30k
xfuse_a11 wlp_a11 fa_a11 antifuse r=1e12 leak=1u
xfuse_a12 wlp_a12 fa_a12 antifuse r=30k
xfuse_a13 wlp_a13 fa_a13 antifuse r=1e12 leak=1u
xfuse_a14 wlp_a14 fa_a14 antifuse r=30k
xfuse_a15 wlp_a15 fa_a15 antifuse r=1e12 leak=1u

* pattern b: 5 kOhm and 30 kOhm cells in a checkerboard
areturn_b [ready_b dout_b] [ready_d_b dout_d_b] to_digital
adrive_b [ en_d_b row_d_b0 row_d_b1 row_d_b2 row_d_b3 row_d_b4 row_d_b5 row_d_b6 row_d_b7 row_d_b8
+ row_d_b9 row_d_b10 row_d_b11 row_d_b12 row_d_b13 row_d_b14 row_d_b15 rd_d_b margin_d_b
+ blank_margin_d_b ] [ en_b row0_b row1_b row2_b row3_b row4_b row5_b row6_b row7_b row8_b row9_b
+ row10_b row11_b row12_b row13_b row14_b row15_b rd_b margin_b blank_margin_b ] to_analog
aresult_b [ done_d_b data_d_b0 data_d_b1 data_d_b2 data_d_b3 data_d_b4 data_d_b5 data_d_b6 data_d_b7
+ data_d_b8 data_d_b9 data_d_b10 data_d_b11 data_d_b12 data_d_b13 data_d_b14 data_d_b15 weak_d_b0
+ weak_d_b1 weak_d_b2 weak_d_b3 weak_d_b4 weak_d_b5 weak_d_b6 weak_d_b7 weak_d_b8 weak_d_b9
+ weak_d_b10 weak_d_b11 weak_d_b12 weak_d_b13 weak_d_b14 weak_d_b15 leaky_d_b0 leaky_d_b1 leaky_d_b2
+ leaky_d_b3 leaky_d_b4 leaky_d_b5 leaky_d_b6 leaky_d_b7 leaky_d_b8 leaky_d_b9 leaky_d_b10
+ leaky_d_b11 leaky_d_b12 leaky_d_b13 leaky_d_b14 leaky_d_b15 ] [ done_b data_b0 data_b1 data_b2
+ data_b3 data_b4 data_b5 data_b6 data_b7 data_b8 data_b9 data_b10 data_b11 data_b12 data_b13
+ data_b14 data_b15 weak_b0 weak_b1 weak_b2 weak_b3 weak_b4 weak_b5 weak_b6 weak_b7 weak_b8 weak_b9
+ weak_b10 weak_b11 weak_b12 weak_b13 weak_b14 weak_b15 leaky_b0 leaky_b1 leaky_b2 leaky_b3 leaky_b4
+ leaky_b5 leaky_b6 leaky_b7 leaky_b8 leaky_b9 leaky_b10 leaky_b11 leaky_b12 leaky_b13 leaky_b14
+ leaky_b15 ] to_analog
xbooted_b vdd 0 vpp ready_b dout_b en_b row0_b row1_b row2_b row3_b row4_b row5_b row6_b row7_b
+ row8_b row9_b row10_b row11_b row12_b row13_b row14_b row15_b rd_b margin_b blank_margin_b wlp_b0
+ wlp_b1 wlp_b2 wlp_b3 wlp_b4 wlp_b5 wlp_b6 wlp_b7 wlp_b8 wlp_b9 wlp_b10 wlp_b11 wlp_b12 wlp_b13
+ wlp_b14 wlp_b15 fa_b0 fa_b1 fa_b2 fa_b3 fa_b4 fa_b5 fa_b6 fa_b7 fa_b8 fa_b9 fa_b10 fa_b11 fa_b12
+ fa_b13 fa_b14 fa_b15 booted_column
xfuse_b0 wlp_b0 fa_b0 antifuse r=5k
xfuse_b1 wlp_b1 fa_b1 antifuse r=30k
xfuse_b2 wlp_b2 fa_b2 antifuse r=5k
xfuse_b3 wlp_b3 fa_b3 antifuse r=30k
xfuse_b4 wlp_b4 fa_b4 antifuse r=5k
xfuse_b5 wlp_b5 fa_b5 antifuse r=30k
xfuse_b6 wlp_b6 fa_b6 antifuse r=5k
xfuse_b7 wlp_b7 fa_b7 antifuse r=30k
xfuse_b8 wlp_b8 fa_b8 antifuse r=5k
xfuse_b9 wlp_b9 fa_b9 antifuse r=30k
xfuse_b10 wlp_b10 fa_b10 antifuse r=5k
xfuse_b11 wlp_b11 fa_b11 antifuse r=30k
xfuse_b12 wlp_b12 fa_b12 antifuse r=5k
xfuse_b13 wlp_b13 fa_b13 antifuse r=30k
xfuse_b14 wlp_b14 fa_b14 antifuse r=5k
xfuse_b15 wlp_b15 fa_b15 antifuse r=30k

.control
* XSPICE would cut trtol to 1 for the whole circuit; 7 keeps the step control of the other benches
set xtrtol=7
* Currents below 0.1 nA and charges below 0.1 fC do not hold the step back, and reltol is 2e-4 in
* place of the project's 1e-4. With 1e-3 the run stopped at ff_hot, and with a maximum step of 0.4,
* 0.5 or 1 ns at ss_cold, each with a timestep too small. 5e-4 ran at every corner until every leaf
* cell was extracted, then stopped at a read's boost at ff_hot; 2e-4 runs at all five corners.
option abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=2e-4
save vdd done_a data_a0 data_a1 data_a2 data_a3 data_a4 data_a5 data_a6 data_a7 data_a8 data_a9
+ data_a10 data_a11 data_a12 data_a13 data_a14 data_a15 weak_a0 weak_a1 weak_a2 weak_a3 weak_a4
+ weak_a5 weak_a6 weak_a7 weak_a8 weak_a9 weak_a10 weak_a11 weak_a12 weak_a13 weak_a14 weak_a15
+ leaky_a0 leaky_a1 leaky_a2 leaky_a3 leaky_a4 leaky_a5 leaky_a6 leaky_a7 leaky_a8 leaky_a9
+ leaky_a10 leaky_a11 leaky_a12 leaky_a13 leaky_a14 leaky_a15 done_b data_b0 data_b1 data_b2 data_b3
+ data_b4 data_b5 data_b6 data_b7 data_b8 data_b9 data_b10 data_b11 data_b12 data_b13 data_b14
+ data_b15 weak_b0 weak_b1 weak_b2 weak_b3 weak_b4 weak_b5 weak_b6 weak_b7 weak_b8 weak_b9 weak_b10
+ weak_b11 weak_b12 weak_b13 weak_b14 weak_b15 leaky_b0 leaky_b1 leaky_b2 leaky_b3 leaky_b4 leaky_b5
+ leaky_b6 leaky_b7 leaky_b8 leaky_b9 leaky_b10 leaky_b11 leaky_b12 leaky_b13 leaky_b14 leaky_b15
* the run ends once both sequencers are done
stop when v(done_a) > 0.5 when v(done_b) > 0.5
tran 0.2n 12u 0 0.3n

* every result bit as read at the end, one line each
let last = length(time) - 1
let half = v(vdd)[last] / 2
foreach name done_a data_a0 data_a1 data_a2 data_a3 data_a4 data_a5 data_a6 data_a7 data_a8 data_a9
+ data_a10 data_a11 data_a12 data_a13 data_a14 data_a15 weak_a0 weak_a1 weak_a2 weak_a3 weak_a4
+ weak_a5 weak_a6 weak_a7 weak_a8 weak_a9 weak_a10 weak_a11 weak_a12 weak_a13 weak_a14 weak_a15
+ leaky_a0 leaky_a1 leaky_a2 leaky_a3 leaky_a4 leaky_a5 leaky_a6 leaky_a7 leaky_a8 leaky_a9
+ leaky_a10 leaky_a11 leaky_a12 leaky_a13 leaky_a14 leaky_a15 done_b data_b0 data_b1 data_b2 data_b3
+ data_b4 data_b5 data_b6 data_b7 data_b8 data_b9 data_b10 data_b11 data_b12 data_b13 data_b14
+ data_b15 weak_b0 weak_b1 weak_b2 weak_b3 weak_b4 weak_b5 weak_b6 weak_b7 weak_b8 weak_b9 weak_b10
+ weak_b11 weak_b12 weak_b13 weak_b14 weak_b15 leaky_b0 leaky_b1 leaky_b2 leaky_b3 leaky_b4 leaky_b5
+ leaky_b6 leaky_b7 leaky_b8 leaky_b9 leaky_b10 leaky_b11 leaky_b12 leaky_b13 leaky_b14 leaky_b15
  let level = v($name)[last] gt half
  echo "$name = $&level"
end
.endc
.end
