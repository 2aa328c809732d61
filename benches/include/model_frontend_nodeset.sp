* Starting guesses for the operating point of the model frontend deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* 1.2 V, 27 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(vret)={vret} v(clk_src)=0 v(xbclk.net1)={vdd}
.nodeset v(clk)=0 v(xbclkf.net1)={vdd} v(clkf)=0 v(rst_src)=0
.nodeset v(xbrst.net1)={vdd} v(rstb)=0 v(a_in)={vdd} v(xfa0.net12)=0
.nodeset v(xfa0.net2)={vdd} v(xfa0.net5)=0 v(xfa0.clkneg)={vdd} v(xfa0.net11)={0.038*vdd}
.nodeset v(a0)={vdd} v(xfa0.db)={vdd} v(xfa0.net10)={0.855*vdd} v(xfa0.net6)={vdd}
.nodeset v(xfa0.clkpos)=0 v(xfa0.net9)={0.052*vdd} v(xfa0.net4)=0 v(xfa0.net8)=0
.nodeset v(a_q0)=0 v(xfa0.net1)={vdd} v(xfa0.net3)={0.158*vdd} v(xfa0.net7)={vdd}
.nodeset v(xfa1.net12)=0 v(xfa1.net2)={vdd} v(xfa1.net5)=0 v(xfa1.clkneg)={vdd}
.nodeset v(xfa1.net11)={0.038*vdd} v(a1)={vdd} v(xfa1.db)={vdd} v(xfa1.net10)={0.855*vdd}
.nodeset v(xfa1.net6)={vdd} v(xfa1.clkpos)=0 v(xfa1.net9)={0.052*vdd} v(xfa1.net4)=0
.nodeset v(xfa1.net8)=0 v(a_q1)=0 v(xfa1.net1)={vdd} v(xfa1.net3)={0.158*vdd}
.nodeset v(xfa1.net7)={vdd} v(xfa2.net12)=0 v(xfa2.net2)={vdd} v(xfa2.net5)=0
.nodeset v(xfa2.clkneg)={vdd} v(xfa2.net11)={0.038*vdd} v(a2)={vdd} v(xfa2.db)={vdd}
.nodeset v(xfa2.net10)={0.855*vdd} v(xfa2.net6)={vdd} v(xfa2.clkpos)=0 v(xfa2.net9)={0.052*vdd}
.nodeset v(xfa2.net4)=0 v(xfa2.net8)=0 v(a_q2)=0 v(xfa2.net1)={vdd}
.nodeset v(xfa2.net3)={0.158*vdd} v(xfa2.net7)={vdd} v(xfa3.net12)=0 v(xfa3.net2)={vdd}
.nodeset v(xfa3.net5)=0 v(xfa3.clkneg)={vdd} v(xfa3.net11)={0.038*vdd} v(a3)={vdd}
.nodeset v(xfa3.db)={vdd} v(xfa3.net10)={0.855*vdd} v(xfa3.net6)={vdd} v(xfa3.clkpos)=0
.nodeset v(xfa3.net9)={0.052*vdd} v(xfa3.net4)=0 v(xfa3.net8)=0 v(a_q3)=0
.nodeset v(xfa3.net1)={vdd} v(xfa3.net3)={0.158*vdd} v(xfa3.net7)={vdd} v(xtie.net3)=0
.nodeset v(xtie.net2)={0.967*vdd} v(low)=0 v(xtie.net1)={vdd} v(xperiphery.xcontrol.sleeplb)={vdd}
.nodeset v(xperiphery.sleepl)=0 v(xperiphery.xcontrol.rma)=0 v(xperiphery.xcontrol.rm)={vdd} v(xperiphery.xcontrol.rmb)={vdd}
.nodeset v(xperiphery.xcontrol.wenn)={vdd} v(xperiphery.wel)=0 v(xperiphery.xcontrol.rw)=0 v(xperiphery.xcontrol.renn)={vdd}
.nodeset v(xperiphery.ren)=0 v(xperiphery.xcontrol.rn)={vdd} v(xperiphery.xcontrol.rnt)={vdd} v(xperiphery.xcontrol.on1)={vdd}
.nodeset v(xperiphery.xcontrol.clkr)=0 v(xperiphery.clkdb)={vdd} v(xperiphery.clki)=0 v(xperiphery.clkb)={vdd}
.nodeset v(xperiphery.wen)=0 v(xperiphery.clkd)=0 v(xperiphery.xcontrol.welb)={vdd} v(xperiphery.xcontrol.re1)=0
.nodeset v(xperiphery.xcontrol.re2)=0 v(xperiphery.xcontrol.rns)=0 v(xperiphery.xcontrol.we2)=0 v(xperiphery.xcontrol.we1)={0.042*vdd}
.nodeset v(vdda)={vdd} v(xperiphery.xpower.sleepb)={vdd} v(xperiphery.xpower.ga)=0 v(xperiphery.xpower.na)=0
.nodeset v(xperiphery.xpower.gr)={vdd} v(xperiphery.xpower.nas)=0 v(xperiphery.xpower.nr)={vdd} v(xperiphery.xpower.nrs)={0.040*vdd}
.nodeset v(xperiphery.xpower.nrb)=0 v(xperiphery.xpower.nab)={vdd} v(xperiphery.xla0.y)={vdd} v(xperiphery.xla0.x)={vdd}
.nodeset v(xperiphery.xla0.xb)=0 v(xperiphery.al0)={vdd} v(xperiphery.xla1.y)={vdd} v(xperiphery.xla1.x)={vdd}
.nodeset v(xperiphery.xla1.xb)=0 v(xperiphery.al1)={vdd} v(xperiphery.xla2.y)={vdd} v(xperiphery.xla2.x)={vdd}
.nodeset v(xperiphery.xla2.xb)=0 v(xperiphery.al2)={vdd} v(xperiphery.xla3.y)={vdd} v(xperiphery.xla3.x)={vdd}
.nodeset v(xperiphery.xla3.xb)=0 v(xperiphery.al3)={vdd} v(xperiphery.xlwe.y)=0 v(xperiphery.xlwe.x)=0
.nodeset v(xperiphery.xlwe.xb)={vdd} v(xperiphery.xld0.y)=0 v(xperiphery.xld0.x)=0 v(xperiphery.xld0.xb)={vdd}
.nodeset v(xperiphery.dl0)=0 v(xperiphery.xld1.y)=0 v(xperiphery.xld1.x)=0 v(xperiphery.xld1.xb)={vdd}
.nodeset v(xperiphery.dl1)=0 v(xperiphery.xld2.y)=0 v(xperiphery.xld2.x)=0 v(xperiphery.xld2.xb)={vdd}
.nodeset v(xperiphery.dl2)=0 v(xperiphery.xld3.y)=0 v(xperiphery.xld3.x)=0 v(xperiphery.xld3.xb)={vdd}
.nodeset v(xperiphery.dl3)=0 v(xperiphery.xld4.y)=0 v(xperiphery.xld4.x)=0 v(xperiphery.xld4.xb)={vdd}
.nodeset v(xperiphery.dl4)=0 v(xperiphery.xld5.y)=0 v(xperiphery.xld5.x)=0 v(xperiphery.xld5.xb)={vdd}
.nodeset v(xperiphery.dl5)=0 v(xperiphery.xld6.y)=0 v(xperiphery.xld6.x)=0 v(xperiphery.xld6.xb)={vdd}
.nodeset v(xperiphery.dl6)=0 v(xperiphery.xld7.y)=0 v(xperiphery.xld7.x)=0 v(xperiphery.xld7.xb)={vdd}
.nodeset v(xperiphery.dl7)=0 v(xperiphery.xld8.y)=0 v(xperiphery.xld8.x)=0 v(xperiphery.xld8.xb)={vdd}
.nodeset v(xperiphery.dl8)=0 v(xperiphery.xld9.y)=0 v(xperiphery.xld9.x)=0 v(xperiphery.xld9.xb)={vdd}
.nodeset v(xperiphery.dl9)=0 v(xperiphery.xld10.y)=0 v(xperiphery.xld10.x)=0 v(xperiphery.xld10.xb)={vdd}
.nodeset v(xperiphery.dl10)=0 v(xperiphery.xld11.y)=0 v(xperiphery.xld11.x)=0 v(xperiphery.xld11.xb)={vdd}
.nodeset v(xperiphery.dl11)=0 v(xperiphery.xld12.y)=0 v(xperiphery.xld12.x)=0 v(xperiphery.xld12.xb)={vdd}
.nodeset v(xperiphery.dl12)=0 v(xperiphery.xld13.y)=0 v(xperiphery.xld13.x)=0 v(xperiphery.xld13.xb)={vdd}
.nodeset v(xperiphery.dl13)=0 v(xperiphery.xld14.y)=0 v(xperiphery.xld14.x)=0 v(xperiphery.xld14.xb)={vdd}
.nodeset v(xperiphery.dl14)=0 v(xperiphery.xld15.y)=0 v(xperiphery.xld15.x)=0 v(xperiphery.xld15.xb)={vdd}
.nodeset v(xperiphery.dl15)=0 v(xperiphery.xlsleep.y)=0 v(xperiphery.xlsleep.x)=0 v(xperiphery.xlsleep.xb)={vdd}
.nodeset v(xperiphery.xdecoder.nh2)={vdd} v(xperiphery.xdecoder.ph2)=0 v(xperiphery.xdecoder.ph1)=0 v(xperiphery.xdecoder.nr7)={vdd}
.nodeset v(xperiphery.xdecoder.ph0)=0 v(xperiphery.xdecoder.nr1)={vdd} v(xperiphery.xdecoder.nr11)={vdd} v(xperiphery.xdecoder.pl3)={vdd}
.nodeset v(xperiphery.xdecoder.nr0)={vdd} v(xperiphery.xdecoder.pl0)=0 v(xperiphery.xdecoder.nr10)={vdd} v(xperiphery.xdecoder.nl1)={vdd}
.nodeset v(xperiphery.xdecoder.a0b)=0 v(xperiphery.xdecoder.nh0)={vdd} v(xperiphery.xdecoder.nl3)=0 v(xperiphery.xdecoder.nr2)={vdd}
.nodeset v(xperiphery.xdecoder.pl2)=0 v(xperiphery.xdecoder.ph3)={vdd} v(xperiphery.xdecoder.nr12)={vdd} v(xperiphery.xdecoder.a1b)=0
.nodeset v(xperiphery.xdecoder.nr3)={vdd} v(xperiphery.xdecoder.a3b)=0 v(xperiphery.xdecoder.nh1)={vdd} v(xperiphery.xdecoder.nl0)={vdd}
.nodeset v(xperiphery.xdecoder.nr4)={vdd} v(xperiphery.xdecoder.nh3)=0 v(xperiphery.row10)=0 v(xperiphery.xdecoder.nr13)={vdd}
.nodeset v(xperiphery.xdecoder.nr6)={vdd} v(xperiphery.row3)=0 v(xperiphery.row5)=0 v(xperiphery.xdecoder.nr5)={vdd}
.nodeset v(xperiphery.xdecoder.a2b)=0 v(xperiphery.xdecoder.pl1)=0 v(xperiphery.row12)=0 v(xperiphery.row13)=0
.nodeset v(xperiphery.xdecoder.nr15)=0 v(xperiphery.row2)=0 v(xperiphery.row15)={vdd} v(xperiphery.xdecoder.nl2)={vdd}
.nodeset v(xperiphery.row0)=0 v(xperiphery.xdecoder.nr9)={vdd} v(xperiphery.row14)=0 v(xperiphery.xdecoder.nr14)={vdd}
.nodeset v(xperiphery.row9)=0 v(xperiphery.row11)=0 v(xperiphery.row7)=0 v(xperiphery.row1)=0
.nodeset v(xperiphery.row8)=0 v(xperiphery.xdecoder.nr8)={vdd} v(xperiphery.row4)=0 v(xperiphery.row6)=0
.nodeset v(xperiphery.xwl0.nwr)={vdd} v(xperiphery.xwl0.wd)=0 v(wwlb0)={vdd} v(xperiphery.xwl0.nrt)={vdd}
.nodeset v(xperiphery.xwl0.nrd)={vdd} v(xperiphery.xwl0.nwt)={vdd} v(xperiphery.xwl0.sleepb)={vdd} v(xperiphery.xwl0.rd)=0
.nodeset v(rwl0)=0 v(wwl0)=0 v(xperiphery.xwl0.nrs)={0.041*vdd} v(rwlb0)={vdd}
.nodeset v(xperiphery.xwl0.nws)={0.041*vdd} v(xperiphery.xwl1.nwr)={vdd} v(xperiphery.xwl1.wd)=0 v(wwlb1)={vdd}
.nodeset v(xperiphery.xwl1.nrt)={vdd} v(xperiphery.xwl1.nrd)={vdd} v(xperiphery.xwl1.nwt)={vdd} v(xperiphery.xwl1.sleepb)={vdd}
.nodeset v(xperiphery.xwl1.rd)=0 v(rwl1)=0 v(wwl1)=0 v(xperiphery.xwl1.nrs)={0.041*vdd}
.nodeset v(rwlb1)={vdd} v(xperiphery.xwl1.nws)={0.041*vdd} v(xperiphery.xwl2.nwr)={vdd} v(xperiphery.xwl2.wd)=0
.nodeset v(wwlb2)={vdd} v(xperiphery.xwl2.nrt)={vdd} v(xperiphery.xwl2.nrd)={vdd} v(xperiphery.xwl2.nwt)={vdd}
.nodeset v(xperiphery.xwl2.sleepb)={vdd} v(xperiphery.xwl2.rd)=0 v(rwl2)=0 v(wwl2)=0
.nodeset v(xperiphery.xwl2.nrs)={0.041*vdd} v(rwlb2)={vdd} v(xperiphery.xwl2.nws)={0.041*vdd} v(xperiphery.xwl3.nwr)={vdd}
.nodeset v(xperiphery.xwl3.wd)=0 v(wwlb3)={vdd} v(xperiphery.xwl3.nrt)={vdd} v(xperiphery.xwl3.nrd)={vdd}
.nodeset v(xperiphery.xwl3.nwt)={vdd} v(xperiphery.xwl3.sleepb)={vdd} v(xperiphery.xwl3.rd)=0 v(rwl3)=0
.nodeset v(wwl3)=0 v(xperiphery.xwl3.nrs)={0.041*vdd} v(rwlb3)={vdd} v(xperiphery.xwl3.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl4.nwr)={vdd} v(xperiphery.xwl4.wd)=0 v(wwlb4)={vdd} v(xperiphery.xwl4.nrt)={vdd}
.nodeset v(xperiphery.xwl4.nrd)={vdd} v(xperiphery.xwl4.nwt)={vdd} v(xperiphery.xwl4.sleepb)={vdd} v(xperiphery.xwl4.rd)=0
.nodeset v(rwl4)=0 v(wwl4)=0 v(xperiphery.xwl4.nrs)={0.041*vdd} v(rwlb4)={vdd}
.nodeset v(xperiphery.xwl4.nws)={0.041*vdd} v(xperiphery.xwl5.nwr)={vdd} v(xperiphery.xwl5.wd)=0 v(wwlb5)={vdd}
.nodeset v(xperiphery.xwl5.nrt)={vdd} v(xperiphery.xwl5.nrd)={vdd} v(xperiphery.xwl5.nwt)={vdd} v(xperiphery.xwl5.sleepb)={vdd}
.nodeset v(xperiphery.xwl5.rd)=0 v(rwl5)=0 v(wwl5)=0 v(xperiphery.xwl5.nrs)={0.041*vdd}
.nodeset v(rwlb5)={vdd} v(xperiphery.xwl5.nws)={0.041*vdd} v(xperiphery.xwl6.nwr)={vdd} v(xperiphery.xwl6.wd)=0
.nodeset v(wwlb6)={vdd} v(xperiphery.xwl6.nrt)={vdd} v(xperiphery.xwl6.nrd)={vdd} v(xperiphery.xwl6.nwt)={vdd}
.nodeset v(xperiphery.xwl6.sleepb)={vdd} v(xperiphery.xwl6.rd)=0 v(rwl6)=0 v(wwl6)=0
.nodeset v(xperiphery.xwl6.nrs)={0.041*vdd} v(rwlb6)={vdd} v(xperiphery.xwl6.nws)={0.041*vdd} v(xperiphery.xwl7.nwr)={vdd}
.nodeset v(xperiphery.xwl7.wd)=0 v(wwlb7)={vdd} v(xperiphery.xwl7.nrt)={vdd} v(xperiphery.xwl7.nrd)={vdd}
.nodeset v(xperiphery.xwl7.nwt)={vdd} v(xperiphery.xwl7.sleepb)={vdd} v(xperiphery.xwl7.rd)=0 v(rwl7)=0
.nodeset v(wwl7)=0 v(xperiphery.xwl7.nrs)={0.041*vdd} v(rwlb7)={vdd} v(xperiphery.xwl7.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl8.nwr)={vdd} v(xperiphery.xwl8.wd)=0 v(wwlb8)={vdd} v(xperiphery.xwl8.nrt)={vdd}
.nodeset v(xperiphery.xwl8.nrd)={vdd} v(xperiphery.xwl8.nwt)={vdd} v(xperiphery.xwl8.sleepb)={vdd} v(xperiphery.xwl8.rd)=0
.nodeset v(rwl8)=0 v(wwl8)=0 v(xperiphery.xwl8.nrs)={0.041*vdd} v(rwlb8)={vdd}
.nodeset v(xperiphery.xwl8.nws)={0.041*vdd} v(xperiphery.xwl9.nwr)={vdd} v(xperiphery.xwl9.wd)=0 v(wwlb9)={vdd}
.nodeset v(xperiphery.xwl9.nrt)={vdd} v(xperiphery.xwl9.nrd)={vdd} v(xperiphery.xwl9.nwt)={vdd} v(xperiphery.xwl9.sleepb)={vdd}
.nodeset v(xperiphery.xwl9.rd)=0 v(rwl9)=0 v(wwl9)=0 v(xperiphery.xwl9.nrs)={0.041*vdd}
.nodeset v(rwlb9)={vdd} v(xperiphery.xwl9.nws)={0.041*vdd} v(xperiphery.xwl10.nwr)={vdd} v(xperiphery.xwl10.wd)=0
.nodeset v(wwlb10)={vdd} v(xperiphery.xwl10.nrt)={vdd} v(xperiphery.xwl10.nrd)={vdd} v(xperiphery.xwl10.nwt)={vdd}
.nodeset v(xperiphery.xwl10.sleepb)={vdd} v(xperiphery.xwl10.rd)=0 v(rwl10)=0 v(wwl10)=0
.nodeset v(xperiphery.xwl10.nrs)={0.041*vdd} v(rwlb10)={vdd} v(xperiphery.xwl10.nws)={0.041*vdd} v(xperiphery.xwl11.nwr)={vdd}
.nodeset v(xperiphery.xwl11.wd)=0 v(wwlb11)={vdd} v(xperiphery.xwl11.nrt)={vdd} v(xperiphery.xwl11.nrd)={vdd}
.nodeset v(xperiphery.xwl11.nwt)={vdd} v(xperiphery.xwl11.sleepb)={vdd} v(xperiphery.xwl11.rd)=0 v(rwl11)=0
.nodeset v(wwl11)=0 v(xperiphery.xwl11.nrs)={0.041*vdd} v(rwlb11)={vdd} v(xperiphery.xwl11.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl12.nwr)={vdd} v(xperiphery.xwl12.wd)=0 v(wwlb12)={vdd} v(xperiphery.xwl12.nrt)={vdd}
.nodeset v(xperiphery.xwl12.nrd)={vdd} v(xperiphery.xwl12.nwt)={vdd} v(xperiphery.xwl12.sleepb)={vdd} v(xperiphery.xwl12.rd)=0
.nodeset v(rwl12)=0 v(wwl12)=0 v(xperiphery.xwl12.nrs)={0.041*vdd} v(rwlb12)={vdd}
.nodeset v(xperiphery.xwl12.nws)={0.041*vdd} v(xperiphery.xwl13.nwr)={vdd} v(xperiphery.xwl13.wd)=0 v(wwlb13)={vdd}
.nodeset v(xperiphery.xwl13.nrt)={vdd} v(xperiphery.xwl13.nrd)={vdd} v(xperiphery.xwl13.nwt)={vdd} v(xperiphery.xwl13.sleepb)={vdd}
.nodeset v(xperiphery.xwl13.rd)=0 v(rwl13)=0 v(wwl13)=0 v(xperiphery.xwl13.nrs)={0.041*vdd}
.nodeset v(rwlb13)={vdd} v(xperiphery.xwl13.nws)={0.041*vdd} v(xperiphery.xwl14.nwr)={vdd} v(xperiphery.xwl14.wd)=0
.nodeset v(wwlb14)={vdd} v(xperiphery.xwl14.nrt)={vdd} v(xperiphery.xwl14.nrd)={vdd} v(xperiphery.xwl14.nwt)={vdd}
.nodeset v(xperiphery.xwl14.sleepb)={vdd} v(xperiphery.xwl14.rd)=0 v(rwl14)=0 v(wwl14)=0
.nodeset v(xperiphery.xwl14.nrs)={0.041*vdd} v(rwlb14)={vdd} v(xperiphery.xwl14.nws)={0.041*vdd} v(xperiphery.xwl15.nwr)={vdd}
.nodeset v(xperiphery.xwl15.wd)=0 v(wwlb15)={vdd} v(xperiphery.xwl15.nrt)={vdd} v(xperiphery.xwl15.nrd)={vdd}
.nodeset v(xperiphery.xwl15.nwt)={vdd} v(xperiphery.xwl15.sleepb)={vdd} v(xperiphery.xwl15.rd)=0 v(rwl15)=0
.nodeset v(wwl15)=0 v(xperiphery.xwl15.nrs)={0.858*vdd} v(rwlb15)={vdd} v(xperiphery.xwl15.nws)={0.858*vdd}
.nodeset v(wbl0)=0 v(xperiphery.xwd0.wn)={vdd} v(xperiphery.xwd0.sleepb)={vdd} v(xperiphery.xwd0.ns)=0
.nodeset v(xperiphery.xwd0.rbl)=0 v(wbl1)=0 v(xperiphery.xwd1.wn)={vdd} v(xperiphery.xwd1.sleepb)={vdd}
.nodeset v(xperiphery.xwd1.ns)=0 v(xperiphery.xwd1.rbl)=0 v(wbl2)=0 v(xperiphery.xwd2.wn)={vdd}
.nodeset v(xperiphery.xwd2.sleepb)={vdd} v(xperiphery.xwd2.ns)=0 v(xperiphery.xwd2.rbl)=0 v(wbl3)=0
.nodeset v(xperiphery.xwd3.wn)={vdd} v(xperiphery.xwd3.sleepb)={vdd} v(xperiphery.xwd3.ns)=0 v(xperiphery.xwd3.rbl)=0
.nodeset v(wbl4)=0 v(xperiphery.xwd4.wn)={vdd} v(xperiphery.xwd4.sleepb)={vdd} v(xperiphery.xwd4.ns)=0
.nodeset v(xperiphery.xwd4.rbl)=0 v(wbl5)=0 v(xperiphery.xwd5.wn)={vdd} v(xperiphery.xwd5.sleepb)={vdd}
.nodeset v(xperiphery.xwd5.ns)=0 v(xperiphery.xwd5.rbl)=0 v(wbl6)=0 v(xperiphery.xwd6.wn)={vdd}
.nodeset v(xperiphery.xwd6.sleepb)={vdd} v(xperiphery.xwd6.ns)=0 v(xperiphery.xwd6.rbl)=0 v(wbl7)=0
.nodeset v(xperiphery.xwd7.wn)={vdd} v(xperiphery.xwd7.sleepb)={vdd} v(xperiphery.xwd7.ns)=0 v(xperiphery.xwd7.rbl)=0
.nodeset v(wbl8)=0 v(xperiphery.xwd8.wn)={vdd} v(xperiphery.xwd8.sleepb)={vdd} v(xperiphery.xwd8.ns)=0
.nodeset v(xperiphery.xwd8.rbl)=0 v(wbl9)=0 v(xperiphery.xwd9.wn)={vdd} v(xperiphery.xwd9.sleepb)={vdd}
.nodeset v(xperiphery.xwd9.ns)=0 v(xperiphery.xwd9.rbl)=0 v(wbl10)=0 v(xperiphery.xwd10.wn)={vdd}
.nodeset v(xperiphery.xwd10.sleepb)={vdd} v(xperiphery.xwd10.ns)=0 v(xperiphery.xwd10.rbl)=0 v(wbl11)=0
.nodeset v(xperiphery.xwd11.wn)={vdd} v(xperiphery.xwd11.sleepb)={vdd} v(xperiphery.xwd11.ns)=0 v(xperiphery.xwd11.rbl)=0
.nodeset v(wbl12)=0 v(xperiphery.xwd12.wn)={vdd} v(xperiphery.xwd12.sleepb)={vdd} v(xperiphery.xwd12.ns)=0
.nodeset v(xperiphery.xwd12.rbl)=0 v(wbl13)=0 v(xperiphery.xwd13.wn)={vdd} v(xperiphery.xwd13.sleepb)={vdd}
.nodeset v(xperiphery.xwd13.ns)=0 v(xperiphery.xwd13.rbl)=0 v(wbl14)=0 v(xperiphery.xwd14.wn)={vdd}
.nodeset v(xperiphery.xwd14.sleepb)={vdd} v(xperiphery.xwd14.ns)=0 v(xperiphery.xwd14.rbl)=0 v(wbl15)=0
.nodeset v(xperiphery.xwd15.wn)={vdd} v(xperiphery.xwd15.sleepb)={vdd} v(xperiphery.xwd15.ns)=0 v(xperiphery.xwd15.rbl)=0
.nodeset v(q0)=0 v(xperiphery.xrr0.w)={vdd} v(rbl0)=0 v(xperiphery.xrr0.y)={vdd}
.nodeset v(xperiphery.xrr0.renb)={vdd} v(xperiphery.xrr0.dl)=0 v(q1)=0 v(xperiphery.xrr1.w)={vdd}
.nodeset v(rbl1)=0 v(xperiphery.xrr1.y)={vdd} v(xperiphery.xrr1.renb)={vdd} v(xperiphery.xrr1.dl)=0
.nodeset v(q2)=0 v(xperiphery.xrr2.w)={vdd} v(rbl2)=0 v(xperiphery.xrr2.y)={vdd}
.nodeset v(xperiphery.xrr2.renb)={vdd} v(xperiphery.xrr2.dl)=0 v(q3)=0 v(xperiphery.xrr3.w)={vdd}
.nodeset v(rbl3)=0 v(xperiphery.xrr3.y)={vdd} v(xperiphery.xrr3.renb)={vdd} v(xperiphery.xrr3.dl)=0
.nodeset v(q4)=0 v(xperiphery.xrr4.w)={vdd} v(rbl4)=0 v(xperiphery.xrr4.y)={vdd}
.nodeset v(xperiphery.xrr4.renb)={vdd} v(xperiphery.xrr4.dl)=0 v(q5)=0 v(xperiphery.xrr5.w)={vdd}
.nodeset v(rbl5)=0 v(xperiphery.xrr5.y)={vdd} v(xperiphery.xrr5.renb)={vdd} v(xperiphery.xrr5.dl)=0
.nodeset v(q6)=0 v(xperiphery.xrr6.w)={vdd} v(rbl6)=0 v(xperiphery.xrr6.y)={vdd}
.nodeset v(xperiphery.xrr6.renb)={vdd} v(xperiphery.xrr6.dl)=0 v(q7)=0 v(xperiphery.xrr7.w)={vdd}
.nodeset v(rbl7)=0 v(xperiphery.xrr7.y)={vdd} v(xperiphery.xrr7.renb)={vdd} v(xperiphery.xrr7.dl)=0
.nodeset v(q8)=0 v(xperiphery.xrr8.w)={vdd} v(rbl8)=0 v(xperiphery.xrr8.y)={vdd}
.nodeset v(xperiphery.xrr8.renb)={vdd} v(xperiphery.xrr8.dl)=0 v(q9)=0 v(xperiphery.xrr9.w)={vdd}
.nodeset v(rbl9)=0 v(xperiphery.xrr9.y)={vdd} v(xperiphery.xrr9.renb)={vdd} v(xperiphery.xrr9.dl)=0
.nodeset v(q10)=0 v(xperiphery.xrr10.w)={vdd} v(rbl10)=0 v(xperiphery.xrr10.y)={vdd}
.nodeset v(xperiphery.xrr10.renb)={vdd} v(xperiphery.xrr10.dl)=0 v(q11)=0 v(xperiphery.xrr11.w)={vdd}
.nodeset v(rbl11)=0 v(xperiphery.xrr11.y)={vdd} v(xperiphery.xrr11.renb)={vdd} v(xperiphery.xrr11.dl)=0
.nodeset v(q12)=0 v(xperiphery.xrr12.w)={vdd} v(rbl12)=0 v(xperiphery.xrr12.y)={vdd}
.nodeset v(xperiphery.xrr12.renb)={vdd} v(xperiphery.xrr12.dl)=0 v(q13)=0 v(xperiphery.xrr13.w)={vdd}
.nodeset v(rbl13)=0 v(xperiphery.xrr13.y)={vdd} v(xperiphery.xrr13.renb)={vdd} v(xperiphery.xrr13.dl)=0
.nodeset v(q14)=0 v(xperiphery.xrr14.w)={vdd} v(rbl14)=0 v(xperiphery.xrr14.y)={vdd}
.nodeset v(xperiphery.xrr14.renb)={vdd} v(xperiphery.xrr14.dl)=0 v(q15)=0 v(xperiphery.xrr15.w)={vdd}
.nodeset v(rbl15)=0 v(xperiphery.xrr15.y)={vdd} v(xperiphery.xrr15.renb)={vdd} v(xperiphery.xrr15.dl)=0
.nodeset v(xc0_0.q)=0 v(xc0_1.q)=0 v(xc0_2.q)=0 v(xc0_3.q)=0
.nodeset v(xc0_4.q)=0 v(xc0_5.q)=0 v(xc0_6.q)=0 v(xc0_7.q)=0
.nodeset v(xc0_8.q)=0 v(xc0_9.q)=0 v(xc0_10.q)=0 v(xc0_11.q)=0
.nodeset v(xc0_12.q)=0 v(xc0_13.q)=0 v(xc0_14.q)=0 v(xc0_15.q)=0
.nodeset v(xc15_0.q)={vdd} v(xc15_1.q)={vdd} v(xc15_2.q)={vdd} v(xc15_3.q)={vdd}
.nodeset v(xc15_4.q)={vdd} v(xc15_5.q)={vdd} v(xc15_6.q)={vdd} v(xc15_7.q)={vdd}
.nodeset v(xc15_8.q)={vdd} v(xc15_9.q)={vdd} v(xc15_10.q)={vdd} v(xc15_11.q)={vdd}
.nodeset v(xc15_12.q)={vdd} v(xc15_13.q)={vdd} v(xc15_14.q)={vdd} v(xc15_15.q)={vdd}
.nodeset v(xlq0.net1)={vdd} v(ql0)=0 v(xlq1.net1)={vdd} v(ql1)=0
.nodeset v(xlq2.net1)={vdd} v(ql2)=0 v(xlq3.net1)={vdd} v(ql3)=0
.nodeset v(xlq4.net1)={vdd} v(ql4)=0 v(xlq5.net1)={vdd} v(ql5)=0
.nodeset v(xlq6.net1)={vdd} v(ql6)=0 v(xlq7.net1)={vdd} v(ql7)=0
.nodeset v(xlq8.net1)={vdd} v(ql8)=0 v(xlq9.net1)={vdd} v(ql9)=0
.nodeset v(xlq10.net1)={vdd} v(ql10)=0 v(xlq11.net1)={vdd} v(ql11)=0
.nodeset v(xlq12.net1)={vdd} v(ql12)=0 v(xlq13.net1)={vdd} v(ql13)=0
.nodeset v(xlq14.net1)={vdd} v(ql14)=0 v(xlq15.net1)={vdd} v(ql15)=0
