* Model block run: latch offset of the sense amplifier, by bisection of the input difference
* common (V) and load (Ohm) come from the reference run of the margin range
.param difference=0

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* bitlines at the common mode through the load, with the bitline capacitance
vbl bl_source 0 {common + difference / 2}
rbl_load bl_source bl {load}
cbl bl 0 30f
vrbl rbl_source 0 {common - difference / 2}
rrbl_load rbl_source rbl {load}
crbl rbl 0 30f

* strobe at 1 ns, dout into a kit inverter
vsae sae_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)
rsae sae_source sae 1k
xdut sae bl rbl dout vdd 0 sense_amp
xload dout_b dout vdd 0 sg13g2_inv_1

* Only hold is set: an .ic on both sides of the output latch has made the operating point fail.
.ic v(xdut.hold)=0

.control
option noinit
save v(vdd) v(dout)

* dout rises when bl wins, so a high dout moves the upper bound down
set low = -30m
set high = 30m
repeat 8
  let middle = ($low + $high) / 2
  alterparam difference = $&middle
  reset
  tran 50p 6n
  meas tran supply_level find v(vdd) at=0.5n
  meas tran level find v(dout) at=6n
  if level > 0.5 * supply_level
    set high = $&middle
  else
    set low = $&middle
  end
  destroy all
end
let offset_mv = 500 * ($low + $high)
let at_limit = abs(offset_mv) gt 29
echo "offset_mv = $&offset_mv"
echo "offset_at_limit = $&at_limit"
.endc
