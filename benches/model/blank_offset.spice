* Model block run: latch offset in the blank-margin range, with the sense amplifier on the bitlines' blocks
* fuse_low and fuse_high (Ohm) bound the search of the selected cell's fuse, steps is its number of steps,
* and tail (V) is the latch tail's level before the strobe in the column's read.
.param fuse=1e6
.csparam fuse_low={fuse_low}
.csparam fuse_high={fuse_high}
.csparam steps={steps}

* supply, also vpp_col as in a read with VPP tied to VDD
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* reference in the blank-margin range: normal leg on rbl, unit loads on both bitlines
* The unit loads' gates are driven by the range decode itself, not by a source. Their channels couple the
* latch's kickback into those gates, and with a stiff gate the offset came out about 6 mV further toward 1.
vref_on ref_on_source 0 {vdd}
rref_on ref_on_source ref_on 1k
xreference_shifter ref_on ref_top vdd vdd 0 wl_shifter
vwlb wlb_source 0 {1.8*vdd}
rwlb wlb_source wlb 1k
vwl_on wl_on_source 0 {vdd}
rwl_on wl_on_source wl_on 1k
rmargin margin 0 1k
vblank_margin blank_margin_source 0 {vdd}
rblank_margin blank_margin_source blank_margin 1k
xreference_select wl_on margin blank_margin normal_select margin_select margin_range blank_range load_on vdd 0
+ reference_select
xref ref_top wlb normal_select margin_select margin_range blank_range load_on bl rbl vdd 0 reference

* the rest of both bitlines: 16 cells on bl, the dummy cells on rbl, the precharge and the top cell's wire
* Their capacitance, not a figure for it, sets how fast each bitline recovers from the kickback, and the
* drawn cells add to it: at tt the extracted cells put 54 fF on bl where their schematics put 44 fF.
vwl0 wl0_source 0 {vdd}
rwl0 wl0_source wl0 1k
xcell0 fa0 wlb wl0 bl 0 bitcell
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
xdummy_bitline rbl vdd 0 dummy_bitline
xprecharge 0 0 0 bl rbl vdd 0 precharge
cwire_bl bl 0 15f
cwire_rbl rbl 0 15f

* selected cell's fuse, from its word line at vdd
xfuse vdd fa0 antifuse r={fuse} leak=0

* strobe at 1 ns, dout into a kit inverter
vsae sae_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 40n)
rsae sae_source sae 1k
xdut sae bl rbl dout vdd 0 sense_amp
xload dout_b dout vdd 0 sg13g2_inv_1

* Only hold is set: an .ic on both sides of the output latch has made the operating point fail.
* The tail floats while sae is low and leaks only slowly, so it starts each read where the column's earlier
* events left it, 0.37 V at tt against 0.24 V settled. The kickback, and with it this range's offset,
* follows that level: settled, the offset came out 2.4 mV further toward 1 at tt.
.ic v(xdut.hold)=0 v(xdut.tail)={tail}

.control
option noinit
save v(vdd) v(dout) v(bl) v(rbl)

* dout rises when bl wins, so a high dout moves the lower bound of the fuse up. The offset is the settled
* difference V(bl) - V(rbl) just before the strobe, halfway between the last reads of 1 and of 0.
set low = $&fuse_low
set high = $&fuse_high
set difference_one = 0
set difference_zero = 0
set read_one = 0
set read_zero = 0
repeat $&steps
  let middle = sqrt($low * $high)
  alterparam fuse = $&middle
  reset
  tran 50p 6n
  meas tran supply_level find v(vdd) at=0.5n
  meas tran level find v(dout) at=6n
  meas tran bl_level find v(bl) at=0.9n
  meas tran rbl_level find v(rbl) at=0.9n
  let difference_mv = (bl_level - rbl_level) * 1000
  if level > 0.5 * supply_level
    set low = $&middle
    set difference_one = $&difference_mv
    set read_one = 1
  else
    set high = $&middle
    set difference_zero = $&difference_mv
    set read_zero = 1
  end
  destroy all
end
let offset_mv = ($difference_one + $difference_zero) / 2
echo "blank_offset_mv = $&offset_mv"
echo "read_one = $read_one"
echo "read_zero = $read_zero"
.endc
