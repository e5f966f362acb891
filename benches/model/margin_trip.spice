* Model bench: the whole column's margin trip, by bisection of the row 0 fuse as in the trip bench
* The row 0 read harness is included ahead of this file by the model bench.

* reltol as in the trip bench, on a .option line that each reset re-reads
.option reltol=1e-3

.control
save v(vdd) v(rd) v(dout) v(xcolumn.sae)
alterparam range = 1

* Probes at 0.9 and 1.14 times the 10.5 kOhm leg narrow the bracket, then three bisection steps follow,
* with the trip bench's 0.1 ns step for reads near balance. The bracket reaches 20 kOhm so that a leg
* drawn far too long still gives a trip, and the model's figures, rather than a void run.
* The read of a programmed cell also gives the strobe and access times of the model. They are timed from
* 13 ns on, since sae rises past vdd/2 for a moment while vdd ramps up at ss_cold.
set low = 7e3
set high = 20e3
set sense_ns = 0
set access_ns = 0
set read_one = 0
set read_zero = 0
foreach resistance 9.5e3 12e3 0 0 0
  if $resistance = 0
    let next = sqrt($low * $high)
    set resistance = $&next
  end
  let value = $resistance
  alterparam rfuse = $resistance
  reset
  tran 0.2n 28.5n 0 0.1n uic
  meas tran supply_level find v(vdd) at=13n
  meas tran probe_dout find v(dout) at=28.5n
  if probe_dout > 0.5 * supply_level
    set read_one = 1
    if value > $low
      set low = $resistance
    end
    let half = 0.5 * supply_level
    meas tran rd_to_sae trig v(rd) val=half rise=1 targ v(xcolumn.sae) val=half rise=1 td=13n
    meas tran rd_to_dout trig v(rd) val=half rise=1 targ v(dout) val=half rise=1 td=13n
    let strobe = rd_to_sae * 1e9
    let access = rd_to_dout * 1e9
    set sense_ns = $&strobe
    set access_ns = $&access
  else
    set read_zero = 1
    if value < $high
      set high = $resistance
    end
  end
  destroy all
end
let trip_kohm = sqrt($low * $high) / 1000
echo "transistor_margin_trip_kohm = $&trip_kohm"
echo "sense_ns = $sense_ns"
echo "access_ns = $access_ns"
echo "read_one = $read_one"
echo "read_zero = $read_zero"
.endc
