havloop hold noise margin: one cell on the 0.75 V retention rail, butterfly in DC

* The cell as it sits in sleep: VDDA on the retention rail, every n-well on
* VDD, every wordline inactive, and WBL and RBL held low as the write drivers
* and the read receivers hold them in sleep.
VDDA vdda 0 {vret}
VNW vnw 0 {vdd}
VWWL wwl 0 0
VWWLB wwlb 0 {vdd}
VRWL rwl 0 0
VRWLB rwlb 0 {vdd}
VWBL wbl 0 0
VRBL rbl 0 0
xdut wbl rbl wwl wwlb rwl rwlb vdda vnw 0 cell

* Method (Seevinck, Lohstroh, List, IEEE JSSC 22(5), 1987): the hold margin
* is the largest DC noise voltage that two series noise sources, one at the
* input of each inverter and poled to help each other, can take before the
* cell loses its state. That equals the side of the largest square nested
* in each lobe of the butterfly, and the margin is the smaller lobe.
*
* The butterfly is drawn on this one cell, so both curves carry the same
* mismatch draw. Curve A is inverter 1, SB = f1(S), with S forced; curve B is
* inverter 2 through the feedback gate, S = f2(SB), with SB forced. Each
* curve is swept in axes turned by 45 degrees, u = (S - SB)/sqrt2 and
* v = (S + SB)/sqrt2: the sweep sets u and the B sources solve for the v
* that lies on the curve. Both curves are monotone, so each has one v for
* each u, and a square nested in a lobe with two corners on the curves has
* its diagonal along v: its side is |vA - vB|/sqrt2, largest at some u.
*   d = (vA - vB)/sqrt2 > 0: the upper-left lobe in the (S, SB) plane, the
*     one that ends on the stable point S = 0, SB = VDDA: the margin of a
*     stored 0 (printed as snm_s0_mv);
*   d < 0: the lower-right lobe, ending on S = VDDA, SB = 0: the margin of a
*     stored 1 (snm_s1_mv).
* A lobe counts only between two crossings of the curves, so a lobe that has
* closed (the cell holds only one state, or none) prints as 0.
* The forcing resistors are swapped between the two sweeps (1 mOhm forces,
* 1e15 Ohm lets go), so in each sweep only one node of the cell is forced.
* Checked once against tanh inverters with a known margin, against two equal
* transistor inverters (equal lobes), against a skewed pair and its mirror
* (lobes swapped, same minimum), against a monostable pair (0), against a
* brute-force square search, and against the cell itself with two series
* noise sources swept until it flipped (within the 0.5 mV step).
.csparam vr={vret}
Vu u 0 0
BSA fa 0 V = (v(u) + v(va))/sqrt(2)
RA fa xdut.s 1m
BVA va 0 V = sqrt(2)*v(xdut.sb) + v(u)
BSB fb 0 V = (v(vb) - v(u))/sqrt(2)
RB fb xdut.sb 1e15
BVB vb 0 V = sqrt(2)*v(xdut.s) - v(u)

.control
* u from beyond the stable point S = 0 to beyond the stable point S = VDDA,
* 1 mV steps, so that every crossing of the two curves lies inside the sweep
let ulim = vr/sqrt(2) + 0.05
let ustep = 0.001
dc vu -$&ulim $&ulim $&ustep
alter ra = 1e15
alter rb = 1m
dc vu -$&ulim $&ulim $&ustep
let d = (dc1.v(va) - dc2.v(vb))/sqrt(2)
* A lobe is a stretch of u between two crossings of the curves (d = 0); the
* stretches before the first crossing and after the last are open, not lobes.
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
let snm_s0_mv = 1000*lobe0
let snm_s1_mv = 1000*lobe1
let snm_mv = snm_s0_mv
if snm_s1_mv < snm_s0_mv
  let snm_mv = snm_s1_mv
end
print snm_mv snm_s0_mv snm_s1_mv
.endc
