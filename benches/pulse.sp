Unpowered OTP column, 100 ns pulse of 3.3 V through 1.5 kOhm on the VPP pad
.include ../cells/otp_column.spice
.include antifuse.spice

* VDD and every VDD-level input held at the given vdd
vhold hold 0 {vdd}
rsupply hold vdd 10
ren hold en 1k
rrd hold rd 1k
rmargin hold margin 1k
rblank_margin hold blank_margin 1k
rpgm hold pgm 1k
rprog hold prog 1k
rrow0 hold row0 1k
rrow1 hold row1 1k
rrow2 hold row2 1k
rrow3 hold row3 1k
rrow4 hold row4 1k
rrow5 hold row5 1k
rrow6 hold row6 1k
rrow7 hold row7 1k
rrow8 hold row8 1k
rrow9 hold row9 1k
rrow10 hold row10 1k
rrow11 hold row11 1k
rrow12 hold row12 1k
rrow13 hold row13 1k
rrow14 hold row14 1k
rrow15 hold row15 1k

* pulse, 10 ns edges, 100 ns flat top
vpulse pulse 0 pulse(0 {vpp} 20n 10n 10n 100n 1)
rpulse pulse vpp 1.5k

xcolumn vdd 0 vpp en ready row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13
+ row14 row15 rd margin blank_margin pgm prog dout wlp0 wlp1 wlp2 wlp3 wlp4 wlp5 wlp6 wlp7 wlp8 wlp9 wlp10 wlp11
+ wlp12 wlp13 wlp14 wlp15 fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15
+ otp_column

* every cell programmed to 1 kOhm, each with an ammeter
vsense0 wlp0 top0 0
xfuse0 top0 fa0 antifuse r=1k
vsense1 wlp1 top1 0
xfuse1 top1 fa1 antifuse r=1k
vsense2 wlp2 top2 0
xfuse2 top2 fa2 antifuse r=1k
vsense3 wlp3 top3 0
xfuse3 top3 fa3 antifuse r=1k
vsense4 wlp4 top4 0
xfuse4 top4 fa4 antifuse r=1k
vsense5 wlp5 top5 0
xfuse5 top5 fa5 antifuse r=1k
vsense6 wlp6 top6 0
xfuse6 top6 fa6 antifuse r=1k
vsense7 wlp7 top7 0
xfuse7 top7 fa7 antifuse r=1k
vsense8 wlp8 top8 0
xfuse8 top8 fa8 antifuse r=1k
vsense9 wlp9 top9 0
xfuse9 top9 fa9 antifuse r=1k
vsense10 wlp10 top10 0
xfuse10 top10 fa10 antifuse r=1k
vsense11 wlp11 top11 0
xfuse11 top11 fa11 antifuse r=1k
vsense12 wlp12 top12 0
xfuse12 top12 fa12 antifuse r=1k
vsense13 wlp13 top13 0
xfuse13 top13 fa13 antifuse r=1k
vsense14 wlp14 top14 0
xfuse14 top14 fa14 antifuse r=1k
vsense15 wlp15 top15 0
xfuse15 top15 fa15 antifuse r=1k

.control
save vpp xcolumn.vpp_col xcolumn.en_hv i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10) i(vsense11) i(vsense12)
+ i(vsense13) i(vsense14) i(vsense15)
* A 0.5 ns maximum step gives the same peaks within 0.5 % as 0.1 ns, at a third of the cost.
tran 0.1n 300n 0 0.5n

* peak cell current over every cell
let cell_current_ua = 0
foreach cell vsense0 vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8 vsense9
+ vsense10 vsense11 vsense12 vsense13 vsense14 vsense15
  let peak = vecmax(abs(i($cell))) * 1e6
  if peak > cell_current_ua
    let cell_current_ua = peak
  end
end
let vpp_col_peak_v = vecmax(v(xcolumn.vpp_col))
let en_hv_peak_v = vecmax(v(xcolumn.en_hv))
let vpp_peak_v = vecmax(v(vpp))
print cell_current_ua vpp_col_peak_v en_hv_peak_v vpp_peak_v
.endc
.end
