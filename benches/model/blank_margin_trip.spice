* Model bench: the whole column's blank-margin trip, by bisection of the row 0 fuse as in the trip bench
* The row 0 read harness is included ahead of this file by the model bench.

* reltol as in the trip bench, on a .option line that each reset re-reads
.option reltol=1e-3

.control
save v(vdd) v(rd) v(dout) v(xcolumn.sae) v(xcolumn.xsense.tail)
alterparam range = 2

* The first probes sit at 0.9 and 1.1 times 350 kOhm. While every read falls on one side, the next probe
* steps on by their ratio of 1.22, so that a trip outside them (ss_cold, ff_hot) still ends in a bracket
* of that width; three bisection steps follow, with the trip bench's 0.1 ns step. The probes end at
* 150 kOhm and 1.5 MOhm, so that a leg drawn far too long still gives a trip rather than a void run.
* Reads of 1 give the model's strobe and access times, timed from 13 ns on, since sae rises past vdd/2
* for a moment while vdd ramps up at ss_cold. Every read gives the latch tail's level before the strobe.
let ratio = 385e3 / 315e3
set low = 0
set high = 0
set reads = 0
set steps = 0
set blank_sense_ns = 0
set blank_access_ns = 0
set tail_v = 0
set read_one = 0
set read_zero = 0
repeat 16
  let next = 315e3
  if $reads > 0
    if $read_one = 1
      if $read_zero = 1
        if $steps = 3
          break
        end
        let next = sqrt($low * $high)
        let count = $steps + 1
        set steps = $&count
      else
        let next = $low * ratio
      end
    else
      let next = $high / ratio
    end
  end
  if next > 1.5e6
    break
  end
  if next < 150e3
    break
  end
  set resistance = $&next
  alterparam rfuse = $resistance
  reset
  tran 0.2n 50n 0 0.1n uic
  let count = $reads + 1
  set reads = $&count
  meas tran supply_level find v(vdd) at=13n
  let half = 0.5 * supply_level
  meas tran probe_dout find v(dout) at=50n
  meas tran strobe_time when v(xcolumn.sae)=half rise=1 td=13n
  let before_strobe = strobe_time - 0.2n
  meas tran tail_level find v(xcolumn.xsense.tail) at=$&before_strobe
  set tail_v = $&tail_level
  if probe_dout > 0.5 * supply_level
    set read_one = 1
    set low = $resistance
    meas tran rd_to_sae trig v(rd) val=half rise=1 targ v(xcolumn.sae) val=half rise=1 td=13n
    meas tran rd_to_dout trig v(rd) val=half rise=1 targ v(dout) val=half rise=1 td=13n
    let strobe = rd_to_sae * 1e9
    let access = rd_to_dout * 1e9
    set blank_sense_ns = $&strobe
    set blank_access_ns = $&access
  else
    set read_zero = 1
    set high = $resistance
  end
  destroy all
end
let trip_kohm = sqrt($low * $high) / 1000
echo "transistor_blank_margin_trip_kohm = $&trip_kohm"
echo "blank_sense_ns = $blank_sense_ns"
echo "blank_access_ns = $blank_access_ns"
echo "tail_v = $tail_v"
echo "read_one = $read_one"
echo "read_zero = $read_zero"
.endc
