* Starting guesses for the operating point of the disturb deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* tt, 1.2 V, 27 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(vret)={vret} v(xlo.net3)=0 v(xlo.net2)={0.967*vdd}
.nodeset v(lo)=0 v(xlo.net1)={vdd} v(vdda)={vret} v(xsw.sleepb)=0
.nodeset v(sleepl)={vdd} v(xsw.ga)={vdd} v(xsw.na)={vdd} v(xsw.gr)=0
.nodeset v(xsw.nas)={0.040*vdd} v(xsw.nr)=0 v(xsw.nrs)=0 v(xsw.nrb)={vdd}
.nodeset v(xsw.nab)=0 v(clk_src)=0 v(xbclk.net1)={vdd} v(clk)=0
.nodeset v(sleep_src)={vdd} v(xbslp.net1)=0 v(sleep)={vdd} v(xbra.net1)=0
.nodeset v(rowa)={vdd} v(xctrl.sleeplb)=0 v(xctrl.rma)=0 v(xctrl.rm)={vdd}
.nodeset v(xctrl.rmb)={vdd} v(xctrl.wenn)={vdd} v(xctrl.rw)=0 v(xctrl.renn)={vdd}
.nodeset v(ren)=0 v(xctrl.rn)={vdd} v(xctrl.rnt)={vdd} v(xctrl.on1)={vdd}
.nodeset v(xctrl.clkr)=0 v(clkdb)={vdd} v(clki)=0 v(clkb)={vdd}
.nodeset v(wen)=0 v(clkd)=0 v(xctrl.welb)={vdd} v(xctrl.re1)={0.169*vdd}
.nodeset v(xctrl.re2)={0.169*vdd} v(xctrl.rns)=0 v(xctrl.we2)=0 v(xctrl.we1)={0.057*vdd}
.nodeset v(xlslp.y)={vdd} v(xlslp.x)={vdd} v(xlslp.xb)=0 v(xwa.nwr)={vdd}
.nodeset v(xwa.wd)=0 v(wwlba)={vdd} v(xwa.nrt)={vdd} v(xwa.nrd)={vdd}
.nodeset v(xwa.nwt)={vdd} v(xwa.sleepb)=0 v(xwa.rd)=0 v(rwla)=0
.nodeset v(wwla)=0 v(xwa.nrs)={0.858*vdd} v(rwlba)={vdd} v(xwa.nws)={0.858*vdd}
.nodeset v(rbl0)=0 v(rbl1)=0 v(rbl2)=0 v(rbl3)=0
.nodeset v(rbl4)=0 v(rbl5)=0 v(rbl6)=0 v(rbl7)=0
.nodeset v(rbl8)=0 v(rbl9)=0 v(rbl10)=0 v(rbl11)=0
.nodeset v(rbl12)=0 v(rbl13)=0 v(rbl14)=0 v(rbl15)=0
.nodeset v(xr0.z)={vdd} v(q0)=0 v(xr0.w)={vdd} v(xr0.zb)=0
.nodeset v(xr0.y)={vdd} v(xr0.renb)={vdd} v(xr0.dl)=0 v(xr1.y)={vdd}
.nodeset v(xr2.y)={vdd} v(xr3.y)={vdd} v(xr4.y)={vdd} v(xr5.y)={vdd}
.nodeset v(xr6.y)={vdd} v(xr7.y)={vdd} v(xr8.y)={vdd} v(xr9.y)={vdd}
.nodeset v(xr10.y)={vdd} v(xr11.y)={vdd} v(xr12.y)={vdd} v(xr13.y)={vdd}
.nodeset v(xr14.y)={vdd} v(xr15.z)={vdd} v(q15)=0 v(xr15.w)={vdd}
.nodeset v(xr15.zb)=0 v(xr15.y)={vdd} v(xr15.renb)={vdd} v(xr15.dl)=0
.nodeset v(xc0.q)={0.120*vdd} v(xc1.q)={0.120*vdd} v(xc2.q)={0.120*vdd} v(xc3.q)={0.120*vdd}
.nodeset v(xc4.q)={0.120*vdd} v(xc5.q)={0.120*vdd} v(xc6.q)={0.120*vdd} v(xc7.q)={0.120*vdd}
.nodeset v(xc8.q)={0.120*vdd} v(xc9.q)={0.120*vdd} v(xc10.q)={0.120*vdd} v(xc11.q)={0.120*vdd}
.nodeset v(xc12.q)={0.120*vdd} v(xc13.q)={0.120*vdd} v(xc14.q)={0.120*vdd} v(xc15.q)={0.120*vdd}
.nodeset v(xs1.q)={0.836*vdd} v(eta0)=0 v(eta1)=0 v(eta2)=0
.nodeset v(eta3)=0 v(eta4)=0 v(eta5)=0 v(eta6)=0
.nodeset v(eta7)=0 v(eta8)=0 v(eta9)=0 v(eta10)=0
.nodeset v(eta11)=0 v(eta12)=0 v(eta13)=0 v(eta14)=0
.nodeset v(eta15)=0 v(etc0)={vdd} v(etc1)={vdd} v(etc2)={vdd}
.nodeset v(etc3)={vdd} v(etc4)={vdd} v(etc5)={vdd} v(etc6)={vdd}
.nodeset v(etc7)={vdd} v(etc8)={vdd} v(etc9)={vdd} v(etc10)={vdd}
.nodeset v(etc11)={vdd} v(etc12)={vdd} v(etc13)={vdd} v(etc14)={vdd}
.nodeset v(etc15)={vdd} v(ets1)=0
