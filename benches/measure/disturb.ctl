* Read disturb, flips and margins to the trip point

* keep the supplies, the read path and every S and Q
save vdda vdd clk ren rwla rwlb rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xa0.s xa1.s xa2.s xa3.s xa4.s xa5.s xa6.s xa7.s xa8.s xa9.s xa10.s xa11.s xa12.s xa13.s xa14.s xa15.s xb0.s xb1.s xb2.s xb3.s xb4.s xb5.s xb6.s xb7.s xb8.s xb9.s xb10.s xb11.s xb12.s xb13.s xb14.s xb15.s xs1.q xs0.q xs1.s xs0.s

* find the trip points at VDD and at VDD - 0.15 V
op
let vdda_hi = v(vdda)
let vms1 = v(xs1.s)
let vms0 = v(xs0.s)
foreach r a b
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vh$r$i = v(x$r{$i}.s)
  end
end
let vdd_lo = vsup - 0.15
alter vdd = $&vdd_lo
op
let vdda_lo = v(vdda)
foreach r a b
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vl$r$i = v(x$r{$i}.s)
  end
end

* Leave the figures unset if a trip point lies outside the middle 90 % of
* the rail. A follower on an inverter that does not answer settles at a rail,
* and the margins of its cell would then be taken against that rail.
let bad_trips = 0
foreach name vms1 vms0 vha0 vha1 vha2 vha3 vha4 vha5 vha6 vha7 vha8 vha9 vha10 vha11 vha12 vha13 vha14 vha15 vhb0 vhb1 vhb2 vhb3 vhb4 vhb5 vhb6 vhb7 vhb8 vhb9 vhb10 vhb11 vhb12 vhb13 vhb14 vhb15
  let trip = op1.$name / op1.vdda_hi
  if (trip lt 0.05) or (trip gt 0.95)
    echo "Error: trip point $name lies outside the middle of the rail"
    let bad_trips = bad_trips + 1
  end
end

* run the transient with the followers let go
alter vdd = $&vsup
foreach r a b
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter rt$r$i = 1e15
  end
end
alter rts1 = 1e15
alter rts0 = 1e15
tran 100p 78n

* mark the read windows, rising edge to 2 ns after the falling edge
let wa = (time ge 44e-9) and (time le 56e-9)
let wb = ((time ge 24e-9) and (time le 36e-9)) or ((time ge 64e-9) and (time le 76e-9))

* mark the receiver samples late in each high phase: 0 (row B), 1 (row A), 0 (row B)
let wq0 = ((time ge 33e-9) and (time le 33.5e-9)) or ((time ge 73e-9) and (time le 73.5e-9))
let wq1 = (time ge 53e-9) and (time le 53.5e-9)

* Walk the 16 columns. Every waveform starts as a single 0, so one that was
* not simulated keeps length 1 and is reported.
let missing = op2.bad_trips
let last = length(time) - 1
let vfin = v(vdda)[last]
let margin1 = 10
let margin0 = 10
let flipped = 0
let wrong = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sfa = 0
  let sfa = v(xa{$i}.s)
  let sfb = 0
  let sfb = v(xb{$i}.s)
  let qq = 0
  let qq = v(q$i)
  if (length(sfa) lt 2) or (length(sfb) lt 2) or (length(qq) lt 2)
    echo "Error: column $i has no waveform of S or of q$i"
    let missing = missing + 1
  end

  * measure the stored 1 of row A above its trip point
  let sl = (op1.vha$i - op2.vla$i)/(op1.vdda_hi - op2.vdda_lo)
  let d = sfa - (op1.vha$i + sl*(v(vdda) - op1.vdda_hi))
  let m = vecmin(d*wa + 10*(1 - wa))
  if m < margin1
    let margin1 = m
  end

  * measure the stored 0 of row B below its trip point
  let sl = (op1.vhb$i - op2.vlb$i)/(op1.vdda_hi - op2.vdda_lo)
  let d = (op1.vhb$i + sl*(v(vdda) - op1.vdda_hi)) - sfb
  let m = vecmin(d*wb + 10*(1 - wb))
  if m < margin0
    let margin0 = m
  end

  * check the receiver output
  if vecmax(qq*wq0) > vsup/2
    let wrong = wrong + 1
  end
  if vecmin(qq*wq1 + 10*(1 - wq1)) < vsup/2
    let wrong = wrong + 1
  end

  * count flips at the end of the run
  if sfa[last] < vfin/2
    let flipped = flipped + 1
  end
  if sfb[last] > vfin/2
    let flipped = flipped + 1
  end
end

* take the rule cells from 2 ns on, once they stand still
let ws = time ge 2e-9
let static1 = 0
let static1 = v(xs1.q)
let static0 = 0
let static0 = v(xs0.q)
if (length(static1) lt 2) or (length(static0) lt 2)
  echo "Error: the rule cells have no waveform of Q"
  let missing = missing + 1
end

* set the figures
if missing eq 0
  let flips = flipped
  let read_errors = wrong
  let static1_mv = 1000*vecmin((static1 - op1.vms1)*ws + 10*(1 - ws))
  let static0_mv = 1000*vecmin((op1.vms0 - static0)*ws + 10*(1 - ws))
  let margin1_mv = 1000*margin1
  let margin0_mv = 1000*margin0
  let margin_mv = margin1_mv
  if margin0_mv < margin1_mv
    let margin_mv = margin0_mv
  end
  let droop_mv = 1000*vecmax((v(vdd) - v(vdda))*wa)
end
print flips margin_mv margin1_mv margin0_mv droop_mv read_errors static1_mv static0_mv
