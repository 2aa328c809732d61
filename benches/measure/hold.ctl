* Hold margin, largest square in each lobe

* Sweep u from beyond the stable point S = 0 to beyond S = VDDA in 1 mV
* steps, so that every crossing of the curves lies inside the sweep.
let ulim = vr/sqrt(2) + 0.05
let ustep = 0.001

* draw curve A, then swap the forcing and draw curve B
dc vu -$&ulim $&ulim $&ustep
alter ra = 1e15
alter rb = 1m
dc vu -$&ulim $&ulim $&ustep
let d = (dc1.v(va) - dc2.v(vb))/sqrt(2)

* Leave the figures unset unless each sweep moved its forced node across the
* rail and the other node answered with at least half a swing. A node name
* that misses the cell leaves a forcing resistor on a floating node, which
* closes every lobe and would print a margin of 0.
let s_a = (dc1.v(va) + dc1.v(u))/sqrt(2)
let sb_a = (dc1.v(va) - dc1.v(u))/sqrt(2)
let s_b = (dc2.v(vb) + dc2.v(u))/sqrt(2)
let sb_b = (dc2.v(vb) - dc2.v(u))/sqrt(2)
let forced = (vecmax(s_a) - vecmin(s_a) ge vr) and (vecmax(sb_b) - vecmin(sb_b) ge vr)
let answered = (vecmax(sb_a) - vecmin(sb_a) ge vr/2) and (vecmax(s_b) - vecmin(s_b) ge vr/2)
if not (forced and answered)
  echo "Error: the sweeps did not draw the butterfly of xdut.s and xdut.sb"
end

* Take the largest |d| between each pair of crossings (d = 0). A lobe with
* d > 0 ends on S = 0 (a stored 0) and one with d < 0 on S = VDDA (a stored
* 1). The stretches before the first crossing and after the last are open and
* do not count, so a lobe that has closed prints as 0.
let n = length(d)
let lobe0 = 0
let lobe1 = 0
let crossed = 0
let segmax = 0
let k = 1
while k < n
  let km = k - 1
  let dk = d[$&k]
  let dj = d[$&km]
  if dk*dj le 0
    if crossed > 0
      if dj > 0
        if segmax > lobe0
          let lobe0 = segmax
        end
      else
        if segmax > lobe1
          let lobe1 = segmax
        end
      end
    end
    let crossed = 1
    let segmax = 0
  end
  if abs(dk) > segmax
    let segmax = abs(dk)
  end
  let k = k + 1
end

* report the smaller lobe as the margin
if forced and answered
  let snm_s0_mv = 1000*lobe0
  let snm_s1_mv = 1000*lobe1
  let snm_mv = snm_s0_mv
  if snm_s1_mv < snm_s0_mv
    let snm_mv = snm_s1_mv
  end
end
print snm_mv snm_s0_mv snm_s1_mv
