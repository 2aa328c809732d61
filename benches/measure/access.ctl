* Access check, slowest Q after each read edge

* threshold from the supply of this corner
meas tran supply find v(vdd) at=2n
let half = supply / 2

* read edges, 1 after 0 at 64 ns and 0 after 1 at 84 ns
meas tran rise_edge when v(clk)=$&half rise=1 from=60n
meas tran fall_edge when v(clk)=$&half rise=1 from=80n
let rise_value = 1
let fall_value = 0

* Time every bit to its last crossing within 7.5 ns of the edge, which the
* run's end at 92 ns allows. A bit that ends the window on the wrong side is
* reported as an error and leaves the access figures unset, so the run fails
* instead of reporting the other bits.
let missing = 0
foreach kind rise fall
  let edge = {$kind}_edge
  let stop = edge + 7.5n
  let wanted = {$kind}_value
  let slowest = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let arrival = 0
    meas tran arrival when v(q$bit)=$&half cross=last from=$&edge to=$&stop
    meas tran level find v(q$bit) at=$&stop
    if ((level gt half) eq wanted) and (arrival gt edge)
      let delay = arrival - edge
      let q{$bit}_{$kind} = delay
      print q{$bit}_{$kind}
      if delay gt slowest
        let slowest = delay
      end
    else
      echo "Error: q$bit did not $kind within 7.5 ns of its read edge"
      let missing = missing + 1
    end
  end
  let slowest_{$kind} = slowest
end

* slowest bit of each read, and the worse read
if missing eq 0
  let access_rise_ns = slowest_rise * 1e9
  let access_fall_ns = slowest_fall * 1e9
  let access_ns = access_rise_ns
  if access_fall_ns gt access_ns
    let access_ns = access_fall_ns
  end
end
print access_rise_ns
print access_fall_ns
print access_ns

* skew of the read wordline pair of row 15, opening and closing
meas tran rwl_open_skew trig v(xdut.rwl15) val=$&half td=$&rise_edge rise=1 targ v(xdut.rwlb15) val=$&half td=$&rise_edge fall=1
meas tran rwl_close_skew trig v(xdut.rwl15) val=$&half td=$&rise_edge fall=1 targ v(xdut.rwlb15) val=$&half td=$&rise_edge rise=1
let rwl_open_skew_ps = rwl_open_skew * 1e12
let rwl_close_skew_ps = rwl_close_skew * 1e12
print rwl_open_skew_ps
print rwl_close_skew_ps
