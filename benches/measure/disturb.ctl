* Read disturb, flips and margins to the trip point

* keep the supplies, the pins, the two full receivers, every S, and Q of row C and XS1
save vdda vdd clk sleep q0 q15 xa0.s xa1.s xa2.s xa3.s xa4.s xa5.s xa6.s xa7.s xa8.s xa9.s xa10.s xa11.s xa12.s xa13.s xa14.s xa15.s xc0.s xc1.s xc2.s xc3.s xc4.s xc5.s xc6.s xc7.s xc8.s xc9.s xc10.s xc11.s xc12.s xc13.s xc14.s xc15.s xc0.q xc1.q xc2.q xc3.q xc4.q xc5.q xc6.q xc7.q xc8.q xc9.q xc10.q xc11.q xc12.q xc13.q xc14.q xc15.q xs1.s xs1.q

* Find the trip points with VDDA at VRET, where the first read after a wake
* starts, at the middle of its swing and at VDD, by sweeping the retention
* rail while the switch is still in sleep. One sweep starts each point from
* the last, where separate operating points each needed gmin stepping. Row A
* follows VDDA piecewise linearly between the three during the run (a
* straight line from VRET to VDD read up to 11 mV low at ff). Row C and XS1
* sit on VDD.
let rail_step = 0.499999 * (vsup - vretention)
dc vret $&vretention $&vsup $&rail_step
let rails = v(vdda)
let bad_trips = 0
if length(rails) ne 3
  echo "Error: the trip-point sweep did not give three rails"
  let bad_trips = 1
end
let vdda_lo = rails[0]
let vdda_mid = rails[1]
let vdda_hi = rails[2]
let vms1 = v(xs1.s)[2]
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vmc$i = v(xc{$i}.s)[2]
end
foreach r a
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vl$r$i = v(x$r{$i}.s)[0]
    let vm$r$i = v(x$r{$i}.s)[1]
    let vh$r$i = v(x$r{$i}.s)[2]
  end
end
alter vret = $&vretention

* Leave the figures unset if a trip point lies outside the middle 90 % of
* its rail. A follower on an inverter that does not answer settles at a rail,
* and the margins of its cell would then be taken against that rail.
foreach r a
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trip_hi = vh$r$i / vdda_hi
    let trip_mid = vm$r$i / vdda_mid
    let trip_lo = vl$r$i / vdda_lo
    let outside = (trip_hi lt 0.05) or (trip_hi gt 0.95) or (trip_mid lt 0.05) or (trip_mid gt 0.95)
    if outside or (trip_lo lt 0.05) or (trip_lo gt 0.95)
      echo "Error: trip point of x$r$i lies outside the middle of the rail"
      let bad_trips = bad_trips + 1
    end
  end
end
foreach name vms1 vmc0 vmc1 vmc2 vmc3 vmc4 vmc5 vmc6 vmc7 vmc8 vmc9 vmc10 vmc11 vmc12 vmc13 vmc14 vmc15
  let trip = $name / vsup
  if (trip lt 0.05) or (trip gt 0.95)
    echo "Error: trip point $name lies outside the middle of the rail"
    let bad_trips = bad_trips + 1
  end
end

* run the transient with the followers let go
foreach r a c
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter rt$r$i = 1e15
  end
end
alter rts1 = 1e15

tran 500p 15.5n

* Find the release and the read edge. Each starts at -1, because a failed
* measure keeps its old value.
let missing = dc1.bad_trips
let half = vsup / 2
let last = length(time) - 1
let release = -1
let edge1 = -1
let fall1 = -1
meas tran release when v(sleep)=$&half fall=1
meas tran edge1 when v(clk)=$&half rise=1
meas tran fall1 when v(clk)=$&half fall=1
if (release lt 0) or (edge1 lt 0) or (fall1 lt 0)
  echo "Error: the release or the read edge was not found"
  let missing = missing + 1
end

* sample the receivers late in the high phase
let sample1 = fall1 - 0.75e-9
if time[last] lt fall1 + 2e-9
  echo "Error: the run ends before 2 ns after the read wordline closes"
  let missing = missing + 1
end

* Mark the windows. The read of 1 is watched from the release, so the wake
* itself counts, up to 2 ns after its falling edge.
let wa = (time ge release) and (time le fall1 + 2e-9)
let wr = (time ge edge1) and (time le fall1 + 2e-9)
let ws = time ge 1e-9

* Walk the 16 columns. Every waveform starts as a single 0, so one that was
* not simulated keeps length 1 and is reported.
let vfin = v(vdda)[last]
let margin1 = 10
let margin0 = 10
let static0 = 10
let flipped = 0
let wrong = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sfa = 0
  let sfa = v(xa{$i}.s)
  let sfc = 0
  let sfc = v(xc{$i}.s)
  let qfc = 0
  let qfc = v(xc{$i}.q)
  if (length(sfa) lt 2) or (length(sfc) lt 2) or (length(qfc) lt 2)
    echo "Error: column $i has no waveform of S or of Q in row C"
    let missing = missing + 1
  else

    * measure the stored 1 of row A above its trip point
    let upper = v(vdda) ge dc1.vdda_mid
    let slope_hi = (dc1.vha$i - dc1.vma$i)/(dc1.vdda_hi - dc1.vdda_mid)
    let slope_lo = (dc1.vma$i - dc1.vla$i)/(dc1.vdda_mid - dc1.vdda_lo)
    let trip = dc1.vma$i + (v(vdda) - dc1.vdda_mid)*(upper*slope_hi + (1 - upper)*slope_lo)
    let margin1 = min(margin1, vecmin((sfa - trip)*wa + 10*(1 - wa)))

    * measure the stored 0 of row C, S and Q, against RBL at VDD
    let margin0 = min(margin0, vecmin((dc1.vmc$i - sfc)*ws + 10*(1 - ws)))
    let static0 = min(static0, vecmin((dc1.vmc$i - qfc)*ws + 10*(1 - ws)))

    * count flips at the end of the run
    if sfa[last] < vfin/2
      let flipped = flipped + 1
    end
    if sfc[last] > half
      let flipped = flipped + 1
    end
  end
end

* check the two full receivers
foreach i 0 15
  let qq = 0
  let qq = v(q$i)
  if length(qq) lt 2
    echo "Error: receiver output q$i has no waveform"
    let missing = missing + 1
  else
    let level1 = -1
    meas tran level1 find v(q$i) at=$&sample1
    if level1 lt 0
      echo "Error: receiver output q$i could not be sampled"
      let missing = missing + 1
    end
    if level1 lt half
      let wrong = wrong + 1
    end
  end
end

* take the rule cell for a stored 1
let sfs = 0
let sfs = v(xs1.s)
let qfs = 0
let qfs = v(xs1.q)
if (length(sfs) lt 2) or (length(qfs) lt 2)
  echo "Error: rule cell XS1 has no waveform of S or Q"
  let missing = missing + 1
else
  if sfs[last] < half
    let flipped = flipped + 1
  end
end

* set the figures
if missing eq 0
  let flips = flipped
  let read_errors = wrong
  let margin1_mv = 1000*margin1
  let margin0_mv = 1000*margin0
  let margin_mv = min(margin1_mv, margin0_mv)
  let static1_mv = 1000*vecmin((qfs - dc1.vms1)*ws + 10*(1 - ws))
  let static0_mv = 1000*static0
  let droop_mv = 1000*vecmax((v(vdd) - v(vdda))*wr)
  let lead_ns = 1e9*(edge1 - release)
  meas tran rail_at_read find v(vdda) at=$&edge1
  let vdda_read_mv = 1000*rail_at_read
  print flips margin_mv margin1_mv margin0_mv droop_mv read_errors static1_mv static0_mv lead_ns vdda_read_mv
else
  echo "Error: the disturb figures are not set, $&missing inputs are missing"
end
