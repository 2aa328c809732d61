* Hold margin, butterfly sources

* The margin follows Seevinck, Lohstroh and List (IEEE JSSC 22(5), 1987): the
* side of the largest square nested in each lobe of the butterfly, which is the
* largest pair of series DC noise sources that the cell takes without losing
* its state. Both curves are drawn on the one cell, so they carry the same
* mismatch draw. Curve A is inverter 1 (SB from S, S forced) and curve B is
* inverter 2 through the feedback gate (S from SB, SB forced).
*
* Each curve is swept in axes turned by 45 degrees, u = (S - SB)/sqrt2 and
* v = (S + SB)/sqrt2. The sweep sets u and the B sources solve for the v that
* lies on the curve. Both curves are monotone, so a square nested in a lobe
* has its diagonal along v and its side is |vA - vB|/sqrt2 at some u.

* pass the rail to the sweeps, and place the sweep source
.csparam vr={vret}
Vu u 0 0

* force S and solve for SB, curve A
BSA fa 0 V = (v(u) + v(va))/sqrt(2)
RA fa xdut.s 1m
BVA va 0 V = sqrt(2)*v(xdut.sb) + v(u)

* force SB in the second sweep and solve for S, curve B
BSB fb 0 V = (v(vb) - v(u))/sqrt(2)
RB fb xdut.sb 1e15
BVB vb 0 V = sqrt(2)*v(xdut.s) - v(u)
