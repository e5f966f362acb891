* Stand-in for the column in tests of the read_cells measurements: known waveforms on the nets it probes
* Each read k starts at rk; sae rises sense_k after it, dout settles latch_k after it, and the selected wl
* and the reference select fall cell_off_k and reference_off_k after it. Bitline levels before the
* strobe set the differential; after it both lines jump, as the latch's kickback does.
.param sense_1=8n sense_2=8n sense_3=8n sense_4=8n
.param latch_1=10n latch_2=10n latch_3=10n latch_4=10n
.param cell_off_1=13n cell_off_2=13n cell_off_3=13n cell_off_4=13n
.param reference_off_1=12.5n reference_off_2=12.5n reference_off_3=12.5n reference_off_4=12.5n
.param diff_1=40m diff_2=-30m diff_3=60m diff_4=-50m
.param data_1=1 data_2=0 data_3=1 data_4=0
.param wlp_fall_1=20n wlp_fall_2=35n

.subckt otp_column vdd vss vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ row12 row13 row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9
+ wlp10 wlp11 wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13
+ fa14 fa15
.param r1=16n r2=52n r3=88n r4=124n

* strobe
vsae sae vss pwl(0 0
+ {r1+sense_1} 0 {r1+sense_1+0.1n} {vdd} {r1+22n} {vdd} {r1+22.1n} 0
+ {r2+sense_2} 0 {r2+sense_2+0.1n} {vdd} {r2+22n} {vdd} {r2+22.1n} 0
+ {r3+sense_3} 0 {r3+sense_3+0.1n} {vdd} {r3+22n} {vdd} {r3+22.1n} 0
+ {r4+sense_4} 0 {r4+sense_4+0.1n} {vdd} {r4+22n} {vdd} {r4+22.1n} 0)

* rbl at 50 mV during a read, bl at 50 mV plus the differential, both kicked up by 150 and 250 mV at the strobe
vrbl rbl vss pwl(0 0
+ {r1+2n} 0 {r1+3n} 50m {r1+sense_1} 50m {r1+sense_1+0.1n} 200m {r1+22n} 200m {r1+23n} 0
+ {r2+2n} 0 {r2+3n} 50m {r2+sense_2} 50m {r2+sense_2+0.1n} 200m {r2+22n} 200m {r2+23n} 0
+ {r3+2n} 0 {r3+3n} 50m {r3+sense_3} 50m {r3+sense_3+0.1n} 200m {r3+22n} 200m {r3+23n} 0
+ {r4+2n} 0 {r4+3n} 50m {r4+sense_4} 50m {r4+sense_4+0.1n} 200m {r4+22n} 200m {r4+23n} 0)
vbl bl vss pwl(0 0
+ {r1+2n} 0 {r1+3n} {50m+diff_1} {r1+sense_1} {50m+diff_1} {r1+sense_1+0.1n} 300m {r1+22n} 300m {r1+23n} 0
+ {r2+2n} 0 {r2+3n} {50m+diff_2} {r2+sense_2} {50m+diff_2} {r2+sense_2+0.1n} 300m {r2+22n} 300m {r2+23n} 0
+ {r3+2n} 0 {r3+3n} {50m+diff_3} {r3+sense_3} {50m+diff_3} {r3+sense_3+0.1n} 300m {r3+22n} 300m {r3+23n} 0
+ {r4+2n} 0 {r4+3n} {50m+diff_4} {r4+sense_4} {50m+diff_4} {r4+sense_4+0.1n} 300m {r4+22n} 300m {r4+23n} 0)

* latched data, each read's value from latch_k until the next read's
vdout dout vss pwl(0 0
+ {r1+latch_1} 0 {r1+latch_1+0.1n} {data_1*vdd}
+ {r2+latch_2} {data_1*vdd} {r2+latch_2+0.1n} {data_2*vdd}
+ {r3+latch_3} {data_2*vdd} {r3+latch_3+0.1n} {data_3*vdd}
+ {r4+latch_4} {data_3*vdd} {r4+latch_4+0.1n} {data_4*vdd})

* selected access gates and reference selects
vwl0 wl0 vss pwl(0 0 {r1+1n} 0 {r1+1.1n} {vdd} {r1+cell_off_1} {vdd} {r1+cell_off_1+0.1n} 0)
vwl1 wl1 vss pwl(0 0 {r2+1n} 0 {r2+1.1n} {vdd} {r2+cell_off_2} {vdd} {r2+cell_off_2+0.1n} 0)
vwl2 wl2 vss pwl(0 0 {r3+1n} 0 {r3+1.1n} {vdd} {r3+cell_off_3} {vdd} {r3+cell_off_3+0.1n} 0)
vwl3 wl3 vss pwl(0 0 {r4+1n} 0 {r4+1.1n} {vdd} {r4+cell_off_4} {vdd} {r4+cell_off_4+0.1n} 0)
vnormal normal_select vss pwl(0 0
+ {r1+1n} 0 {r1+1.1n} {vdd} {r1+reference_off_1} {vdd} {r1+reference_off_1+0.1n} 0
+ {r2+1n} 0 {r2+1.1n} {vdd} {r2+reference_off_2} {vdd} {r2+reference_off_2+0.1n} 0)
vmargin margin_select vss pwl(0 0
+ {r3+1n} 0 {r3+1.1n} {vdd} {r3+reference_off_3} {vdd} {r3+reference_off_3+0.1n} 0
+ {r4+1n} 0 {r4+1.1n} {vdd} {r4+reference_off_4} {vdd} {r4+reference_off_4+0.1n} 0)

* word lines of rows 0 and 1, selected at 5 and 44 ns, falling wlp_fall_k after their rows at 42 and 78 ns
vwlp0 wlp0 vss pwl(0 0 5n 0 5.5n {vdd} {42n+wlp_fall_1} {vdd} {42.5n+wlp_fall_1} 0)
vwlp1 wlp1 vss pwl(0 0 44n 0 44.5n {vdd} {78n+wlp_fall_2} {vdd} {78.5n+wlp_fall_2} 0)

* boosted wlb, 2.2 V during each read
vwlb wlb vss pwl(0 {vdd}
+ {r1+2n} {vdd} {r1+3n} 2.2 {r1+22n} 2.2 {r1+23n} {vdd}
+ {r2+2n} {vdd} {r2+3n} 2.2 {r2+22n} 2.2 {r2+23n} {vdd}
+ {r3+2n} {vdd} {r3+3n} 2.2 {r3+22n} 2.2 {r3+23n} {vdd}
+ {r4+2n} {vdd} {r4+3n} 2.2 {r4+22n} 2.2 {r4+23n} {vdd})

* the inputs see their drivers' 1 kOhm and the supply a load
rload vdd vss 1k
rinputs rd vss 1meg
.ends otp_column
