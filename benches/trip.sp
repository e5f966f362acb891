Trip points of the three read ranges by bisection of the row 0 fuse
.include ../cells/otp_column.spice
.include ../benches/antifuse.spice

* row 0 read harness: the fuse under test is rfuse (leakage leak), range 1 is the margin range
.include ../benches/row0_read.spice

* reltol 1e-3 in place of the project's 1e-4 takes about a quarter off the bench. It leaves the margin and
* normal trips as they were and moves the blank-margin trip by one bisection step at ss_cold and fs_hot. It
* sits on a .option line because every reset re-reads the netlist and drops what the option command had
* set; the other tolerances are therefore ngspice's own.
.option reltol=1e-3

.control
save v(vdd) v(dout) v(xcolumn.sae) v(xcolumn.bl) v(xcolumn.rbl)

* Each read keeps its results in shell variables, because every tran starts a new plot.
* dout is taken 14.5 ns after rd, the bitlines 0.2 ns after sae to include the latch kickback.
* The probes at 0.9 and 1.1 times each leg narrow the bracket, then three bisection steps follow.
* A bisection step lands within about 1 % of the trip, where the latch sits near balance until the late
* strobe, so the step is held to 0.1 ns: with 0.2 ns, 3 of 31 runs at sf_cold stopped there.
* range 1 is the margin range, 0 the normal range and 2 the blank-margin range, whose probes sit at 0.9 and
* 1.1 times 350 kOhm. The blank-margin strobe comes about 22 ns after rd, so its reads run to 50 ns.
foreach range 1 0 2
  alterparam range = $range
  set stop = 28.5n
  if $range = 1
    set leg = 10e3
    set low = 7e3
    set high = 14e3
  end
  if $range = 0
    set leg = 95e3
    set low = 50e3
    set high = 160e3
  end
  if $range = 2
    set leg = 350e3
    set low = 150e3
    set high = 900e3
    set stop = 50n
  end
  foreach factor 0.9 1.1
    let resistance = $factor * $leg
    alterparam rfuse = $&resistance
    reset
    tran 0.2n $stop 0 0.1n uic
    meas tran supply_level find v(vdd) at=13n
    meas tran sense_time when v(xcolumn.sae)=0.5*supply_level rise=1 td=13n
    let probe_time = sense_time + 0.2n
    meas tran probe_bl find v(xcolumn.bl) at=$&probe_time
    meas tran probe_rbl find v(xcolumn.rbl) at=$&probe_time
    meas tran probe_dout find v(dout) at=$stop
    let difference = (probe_bl - probe_rbl) * 1000
    set diff_{$range}_$factor = $&difference
    if probe_dout > 0.5 * supply_level
      if resistance > $low
        set low = $&resistance
      end
    else
      if resistance < $high
        set high = $&resistance
      end
    end
    destroy all
  end
  repeat 3
    let resistance = sqrt($low * $high)
    alterparam rfuse = $&resistance
    reset
    tran 0.2n $stop 0 0.1n uic
    meas tran supply_level find v(vdd) at=13n
    meas tran probe_dout find v(dout) at=$stop
    if probe_dout > 0.5 * supply_level
      set low = $&resistance
    else
      set high = $&resistance
    end
    destroy all
  end
  let trip_kohm = sqrt($low * $high) / 1000
  set trip_$range = $&trip_kohm
end

echo "trip_margin_kohm = $trip_1"
echo "trip_normal_kohm = $trip_0"
echo "trip_blank_margin_kohm = $trip_2"
echo "bl_diff_margin_090_mv = $diff_1_0.9"
echo "bl_diff_margin_110_mv = $diff_1_1.1"
echo "bl_diff_normal_090_mv = $diff_0_0.9"
echo "bl_diff_normal_110_mv = $diff_0_1.1"
echo "bl_diff_blank_margin_090_mv = $diff_2_0.9"
echo "bl_diff_blank_margin_110_mv = $diff_2_1.1"
.endc
.end
