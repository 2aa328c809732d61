* Access check, slowest Q after each read edge

* threshold from the supply of this corner
meas tran supply find v(vdd) at=2n
let half = supply / 2

* read edges, 1 after 0 at the first rising edge and 0 after 1 at the second
meas tran rise_edge when v(clk)=$&half rise=1
meas tran fall_edge when v(clk)=$&half rise=2
meas tran rise_stop when v(clk)=$&half rise=2
meas tran fall_stop when v(clk)=$&half rise=3
meas tran rise_close when v(clk)=$&half fall=1
meas tran fall_close when v(clk)=$&half fall=2
let rise_value = 1
let fall_value = 0

* Time every bit to its last crossing before the next rising edge. A bit
* still wrong at that edge, or one that never moved, is given the whole
* window as its delay and counted as missing, so a late read is a figure
* and not a failed run. A bit that settles after CLK falls is counted late.
let lacking = 0
let late_bits = 0
let missing_bits = 0
foreach kind rise fall
  let edge = {$kind}_edge
  let stop = {$kind}_stop
  let close = {$kind}_close
  let wanted = {$kind}_value
  let slowest = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wave = 0
    let wave = v(q$bit)
    if length(wave) lt 2
      echo "Error: q$bit has no waveform"
      let lacking = lacking + 1
    else
      let arrival = 0
      meas tran arrival when v(q$bit)=$&half cross=last from=$&edge to=$&stop
      meas tran level find v(q$bit) at=$&stop
      if ((level gt half) eq wanted) and (arrival gt edge)
        let delay = arrival - edge
        if arrival gt close
          let late_bits = late_bits + 1
        end
      else
        let delay = stop - edge
        let late_bits = late_bits + 1
        let missing_bits = missing_bits + 1
      end
      let q{$bit}_{$kind} = delay
      print q{$bit}_{$kind}
      let slowest = max(slowest, delay)
    end
  end
  let slowest_{$kind} = slowest
end

* slowest bit of each read, and the worse read
if lacking eq 0
  let access_rise_ns = slowest_rise * 1e9
  let access_fall_ns = slowest_fall * 1e9
  let access_ns = max(access_rise_ns, access_fall_ns)
  print access_rise_ns access_fall_ns access_ns late_bits missing_bits
else
  echo "Error: the access figures are not set, $&lacking outputs have no waveform"
end

* skew of the read wordline pair of row 15, opening and closing
meas tran rwl_open_skew trig v(rwl15) val=$&half td=$&rise_edge rise=1 targ v(rwlb15) val=$&half td=$&rise_edge fall=1
meas tran rwl_close_skew trig v(rwl15) val=$&half td=$&rise_edge fall=1 targ v(rwlb15) val=$&half td=$&rise_edge rise=1
let rwl_open_skew_ps = rwl_open_skew * 1e12
let rwl_close_skew_ps = rwl_close_skew * 1e12
print rwl_open_skew_ps
print rwl_close_skew_ps
