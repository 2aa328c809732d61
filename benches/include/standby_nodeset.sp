* Starting guesses for the operating point of the standby deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* tt, 1.2 V, 27 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(vret)={vret} v(bench)={vdd} v(xtielo.net3)=0
.nodeset v(xtielo.net2)={vdd} v(low)=0 v(xtielo.net1)={vdd} v(xclk.net1)={vdd}
.nodeset v(clk)=0 v(sleep_in)=0 v(xsleep.net1)={vdd} v(sleep)=0
.nodeset v(xperiphery.xcontrol.sleeplb)={vdd} v(xperiphery.sleepl)=0 v(xperiphery.xcontrol.rma)=0 v(xperiphery.xcontrol.rm)={vdd}
.nodeset v(xperiphery.xcontrol.rmb)={vdd} v(xperiphery.xcontrol.wenn)={vdd} v(xperiphery.wel)=0 v(xperiphery.xcontrol.rw)=0
.nodeset v(xperiphery.xcontrol.renn)={vdd} v(xperiphery.ren)=0 v(xperiphery.xcontrol.rn)={vdd} v(xperiphery.xcontrol.rnt)={vdd}
.nodeset v(xperiphery.xcontrol.on1)={vdd} v(xperiphery.xcontrol.clkr)=0 v(xperiphery.clkdb)={vdd} v(xperiphery.clki)=0
.nodeset v(xperiphery.clkb)={vdd} v(xperiphery.wen)=0 v(xperiphery.clkd)=0 v(xperiphery.xcontrol.welb)={vdd}
.nodeset v(xperiphery.xcontrol.re1)=0 v(xperiphery.xcontrol.re2)=0 v(xperiphery.xcontrol.rns)=0 v(xperiphery.xcontrol.we2)=0
.nodeset v(xperiphery.xcontrol.we1)={0.042*vdd} v(vdda)={vdd} v(xperiphery.xpower.sleepb)={vdd} v(xperiphery.xpower.ga)=0
.nodeset v(xperiphery.xpower.na)=0 v(xperiphery.xpower.gr)={vdd} v(xperiphery.xpower.nas)=0 v(xperiphery.xpower.nr)={vdd}
.nodeset v(xperiphery.xpower.nrs)={0.040*vdd} v(xperiphery.xpower.nrb)=0 v(xperiphery.xpower.nab)={vdd} v(xperiphery.xla0.y)=0
.nodeset v(xperiphery.xla0.x)=0 v(xperiphery.xla0.xb)={vdd} v(xperiphery.al0)=0 v(xperiphery.xla1.y)=0
.nodeset v(xperiphery.xla1.x)=0 v(xperiphery.xla1.xb)={vdd} v(xperiphery.al1)=0 v(xperiphery.xla2.y)=0
.nodeset v(xperiphery.xla2.x)=0 v(xperiphery.xla2.xb)={vdd} v(xperiphery.al2)=0 v(xperiphery.xla3.y)=0
.nodeset v(xperiphery.xla3.x)=0 v(xperiphery.xla3.xb)={vdd} v(xperiphery.al3)=0 v(xperiphery.xlwe.y)=0
.nodeset v(xperiphery.xlwe.x)=0 v(xperiphery.xlwe.xb)={vdd} v(xperiphery.xld0.y)=0 v(xperiphery.xld0.x)=0
.nodeset v(xperiphery.xld0.xb)={vdd} v(xperiphery.dl0)=0 v(xperiphery.xld1.y)=0 v(xperiphery.xld1.x)=0
.nodeset v(xperiphery.xld1.xb)={vdd} v(xperiphery.dl1)=0 v(xperiphery.xld2.y)=0 v(xperiphery.xld2.x)=0
.nodeset v(xperiphery.xld2.xb)={vdd} v(xperiphery.dl2)=0 v(xperiphery.xld3.y)=0 v(xperiphery.xld3.x)=0
.nodeset v(xperiphery.xld3.xb)={vdd} v(xperiphery.dl3)=0 v(xperiphery.xld4.y)=0 v(xperiphery.xld4.x)=0
.nodeset v(xperiphery.xld4.xb)={vdd} v(xperiphery.dl4)=0 v(xperiphery.xld5.y)=0 v(xperiphery.xld5.x)=0
.nodeset v(xperiphery.xld5.xb)={vdd} v(xperiphery.dl5)=0 v(xperiphery.xld6.y)=0 v(xperiphery.xld6.x)=0
.nodeset v(xperiphery.xld6.xb)={vdd} v(xperiphery.dl6)=0 v(xperiphery.xld7.y)=0 v(xperiphery.xld7.x)=0
.nodeset v(xperiphery.xld7.xb)={vdd} v(xperiphery.dl7)=0 v(xperiphery.xld8.y)=0 v(xperiphery.xld8.x)=0
.nodeset v(xperiphery.xld8.xb)={vdd} v(xperiphery.dl8)=0 v(xperiphery.xld9.y)=0 v(xperiphery.xld9.x)=0
.nodeset v(xperiphery.xld9.xb)={vdd} v(xperiphery.dl9)=0 v(xperiphery.xld10.y)=0 v(xperiphery.xld10.x)=0
.nodeset v(xperiphery.xld10.xb)={vdd} v(xperiphery.dl10)=0 v(xperiphery.xld11.y)=0 v(xperiphery.xld11.x)=0
.nodeset v(xperiphery.xld11.xb)={vdd} v(xperiphery.dl11)=0 v(xperiphery.xld12.y)=0 v(xperiphery.xld12.x)=0
.nodeset v(xperiphery.xld12.xb)={vdd} v(xperiphery.dl12)=0 v(xperiphery.xld13.y)=0 v(xperiphery.xld13.x)=0
.nodeset v(xperiphery.xld13.xb)={vdd} v(xperiphery.dl13)=0 v(xperiphery.xld14.y)=0 v(xperiphery.xld14.x)=0
.nodeset v(xperiphery.xld14.xb)={vdd} v(xperiphery.dl14)=0 v(xperiphery.xld15.y)=0 v(xperiphery.xld15.x)=0
.nodeset v(xperiphery.xld15.xb)={vdd} v(xperiphery.dl15)=0 v(xperiphery.xlsleep.y)=0 v(xperiphery.xlsleep.x)=0
.nodeset v(xperiphery.xlsleep.xb)={vdd} v(xperiphery.xdecoder.nh2)={vdd} v(xperiphery.xdecoder.ph2)=0 v(xperiphery.xdecoder.ph1)=0
.nodeset v(xperiphery.xdecoder.nr7)={vdd} v(xperiphery.xdecoder.ph0)={vdd} v(xperiphery.xdecoder.nr1)={vdd} v(xperiphery.xdecoder.nr11)={vdd}
.nodeset v(xperiphery.xdecoder.pl3)=0 v(xperiphery.xdecoder.nr0)=0 v(xperiphery.xdecoder.pl0)={vdd} v(xperiphery.xdecoder.nr10)={vdd}
.nodeset v(xperiphery.xdecoder.nl1)={vdd} v(xperiphery.xdecoder.a0b)={vdd} v(xperiphery.xdecoder.nh0)=0 v(xperiphery.xdecoder.nl3)={vdd}
.nodeset v(xperiphery.xdecoder.nr2)={vdd} v(xperiphery.xdecoder.pl2)=0 v(xperiphery.xdecoder.ph3)=0 v(xperiphery.xdecoder.nr12)={vdd}
.nodeset v(xperiphery.xdecoder.a1b)={vdd} v(xperiphery.xdecoder.nr3)={vdd} v(xperiphery.xdecoder.a3b)={vdd} v(xperiphery.xdecoder.nh1)={vdd}
.nodeset v(xperiphery.xdecoder.nl0)=0 v(xperiphery.xdecoder.nr4)={vdd} v(xperiphery.xdecoder.nh3)={vdd} v(xperiphery.row10)=0
.nodeset v(xperiphery.xdecoder.nr13)={vdd} v(xperiphery.xdecoder.nr6)={vdd} v(xperiphery.row3)=0 v(xperiphery.row5)=0
.nodeset v(xperiphery.xdecoder.nr5)={vdd} v(xperiphery.xdecoder.a2b)={vdd} v(xperiphery.xdecoder.pl1)=0 v(xperiphery.row12)=0
.nodeset v(xperiphery.row13)=0 v(xperiphery.xdecoder.nr15)={vdd} v(xperiphery.row2)=0 v(xperiphery.row15)=0
.nodeset v(xperiphery.xdecoder.nl2)={vdd} v(xperiphery.row0)={vdd} v(xperiphery.xdecoder.nr9)={vdd} v(xperiphery.row14)=0
.nodeset v(xperiphery.xdecoder.nr14)={vdd} v(xperiphery.row9)=0 v(xperiphery.row11)=0 v(xperiphery.row7)=0
.nodeset v(xperiphery.row1)=0 v(xperiphery.row8)=0 v(xperiphery.xdecoder.nr8)={vdd} v(xperiphery.row4)=0
.nodeset v(xperiphery.row6)=0 v(xperiphery.xwl0.nwr)={vdd} v(xperiphery.xwl0.wd)=0 v(wwlb0)={vdd}
.nodeset v(xperiphery.xwl0.nrt)={vdd} v(xperiphery.xwl0.nrd)={vdd} v(xperiphery.xwl0.nwt)={vdd} v(xperiphery.xwl0.sleepb)={vdd}
.nodeset v(xperiphery.xwl0.rd)=0 v(rwl0)=0 v(wwl0)=0 v(xperiphery.xwl0.nrs)={0.859*vdd}
.nodeset v(rwlb0)={vdd} v(xperiphery.xwl0.nws)={0.859*vdd} v(xperiphery.xwl1.nwr)={vdd} v(xperiphery.xwl1.wd)=0
.nodeset v(wwlb1)={vdd} v(xperiphery.xwl1.nrt)={vdd} v(xperiphery.xwl1.nrd)={vdd} v(xperiphery.xwl1.nwt)={vdd}
.nodeset v(xperiphery.xwl1.sleepb)={vdd} v(xperiphery.xwl1.rd)=0 v(rwl1)=0 v(wwl1)=0
.nodeset v(xperiphery.xwl1.nrs)={0.041*vdd} v(rwlb1)={vdd} v(xperiphery.xwl1.nws)={0.041*vdd} v(xperiphery.xwl2.nwr)={vdd}
.nodeset v(xperiphery.xwl2.wd)=0 v(wwlb2)={vdd} v(xperiphery.xwl2.nrt)={vdd} v(xperiphery.xwl2.nrd)={vdd}
.nodeset v(xperiphery.xwl2.nwt)={vdd} v(xperiphery.xwl2.sleepb)={vdd} v(xperiphery.xwl2.rd)=0 v(rwl2)=0
.nodeset v(wwl2)=0 v(xperiphery.xwl2.nrs)={0.041*vdd} v(rwlb2)={vdd} v(xperiphery.xwl2.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl3.nwr)={vdd} v(xperiphery.xwl3.wd)=0 v(wwlb3)={vdd} v(xperiphery.xwl3.nrt)={vdd}
.nodeset v(xperiphery.xwl3.nrd)={vdd} v(xperiphery.xwl3.nwt)={vdd} v(xperiphery.xwl3.sleepb)={vdd} v(xperiphery.xwl3.rd)=0
.nodeset v(rwl3)=0 v(wwl3)=0 v(xperiphery.xwl3.nrs)={0.041*vdd} v(rwlb3)={vdd}
.nodeset v(xperiphery.xwl3.nws)={0.041*vdd} v(xperiphery.xwl4.nwr)={vdd} v(xperiphery.xwl4.wd)=0 v(wwlb4)={vdd}
.nodeset v(xperiphery.xwl4.nrt)={vdd} v(xperiphery.xwl4.nrd)={vdd} v(xperiphery.xwl4.nwt)={vdd} v(xperiphery.xwl4.sleepb)={vdd}
.nodeset v(xperiphery.xwl4.rd)=0 v(rwl4)=0 v(wwl4)=0 v(xperiphery.xwl4.nrs)={0.041*vdd}
.nodeset v(rwlb4)={vdd} v(xperiphery.xwl4.nws)={0.041*vdd} v(xperiphery.xwl5.nwr)={vdd} v(xperiphery.xwl5.wd)=0
.nodeset v(wwlb5)={vdd} v(xperiphery.xwl5.nrt)={vdd} v(xperiphery.xwl5.nrd)={vdd} v(xperiphery.xwl5.nwt)={vdd}
.nodeset v(xperiphery.xwl5.sleepb)={vdd} v(xperiphery.xwl5.rd)=0 v(rwl5)=0 v(wwl5)=0
.nodeset v(xperiphery.xwl5.nrs)={0.041*vdd} v(rwlb5)={vdd} v(xperiphery.xwl5.nws)={0.041*vdd} v(xperiphery.xwl6.nwr)={vdd}
.nodeset v(xperiphery.xwl6.wd)=0 v(wwlb6)={vdd} v(xperiphery.xwl6.nrt)={vdd} v(xperiphery.xwl6.nrd)={vdd}
.nodeset v(xperiphery.xwl6.nwt)={vdd} v(xperiphery.xwl6.sleepb)={vdd} v(xperiphery.xwl6.rd)=0 v(rwl6)=0
.nodeset v(wwl6)=0 v(xperiphery.xwl6.nrs)={0.041*vdd} v(rwlb6)={vdd} v(xperiphery.xwl6.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl7.nwr)={vdd} v(xperiphery.xwl7.wd)=0 v(wwlb7)={vdd} v(xperiphery.xwl7.nrt)={vdd}
.nodeset v(xperiphery.xwl7.nrd)={vdd} v(xperiphery.xwl7.nwt)={vdd} v(xperiphery.xwl7.sleepb)={vdd} v(xperiphery.xwl7.rd)=0
.nodeset v(rwl7)=0 v(wwl7)=0 v(xperiphery.xwl7.nrs)={0.041*vdd} v(rwlb7)={vdd}
.nodeset v(xperiphery.xwl7.nws)={0.041*vdd} v(xperiphery.xwl8.nwr)={vdd} v(xperiphery.xwl8.wd)=0 v(wwlb8)={vdd}
.nodeset v(xperiphery.xwl8.nrt)={vdd} v(xperiphery.xwl8.nrd)={vdd} v(xperiphery.xwl8.nwt)={vdd} v(xperiphery.xwl8.sleepb)={vdd}
.nodeset v(xperiphery.xwl8.rd)=0 v(rwl8)=0 v(wwl8)=0 v(xperiphery.xwl8.nrs)={0.041*vdd}
.nodeset v(rwlb8)={vdd} v(xperiphery.xwl8.nws)={0.041*vdd} v(xperiphery.xwl9.nwr)={vdd} v(xperiphery.xwl9.wd)=0
.nodeset v(wwlb9)={vdd} v(xperiphery.xwl9.nrt)={vdd} v(xperiphery.xwl9.nrd)={vdd} v(xperiphery.xwl9.nwt)={vdd}
.nodeset v(xperiphery.xwl9.sleepb)={vdd} v(xperiphery.xwl9.rd)=0 v(rwl9)=0 v(wwl9)=0
.nodeset v(xperiphery.xwl9.nrs)={0.041*vdd} v(rwlb9)={vdd} v(xperiphery.xwl9.nws)={0.041*vdd} v(xperiphery.xwl10.nwr)={vdd}
.nodeset v(xperiphery.xwl10.wd)=0 v(wwlb10)={vdd} v(xperiphery.xwl10.nrt)={vdd} v(xperiphery.xwl10.nrd)={vdd}
.nodeset v(xperiphery.xwl10.nwt)={vdd} v(xperiphery.xwl10.sleepb)={vdd} v(xperiphery.xwl10.rd)=0 v(rwl10)=0
.nodeset v(wwl10)=0 v(xperiphery.xwl10.nrs)={0.041*vdd} v(rwlb10)={vdd} v(xperiphery.xwl10.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl11.nwr)={vdd} v(xperiphery.xwl11.wd)=0 v(wwlb11)={vdd} v(xperiphery.xwl11.nrt)={vdd}
.nodeset v(xperiphery.xwl11.nrd)={vdd} v(xperiphery.xwl11.nwt)={vdd} v(xperiphery.xwl11.sleepb)={vdd} v(xperiphery.xwl11.rd)=0
.nodeset v(rwl11)=0 v(wwl11)=0 v(xperiphery.xwl11.nrs)={0.041*vdd} v(rwlb11)={vdd}
.nodeset v(xperiphery.xwl11.nws)={0.041*vdd} v(xperiphery.xwl12.nwr)={vdd} v(xperiphery.xwl12.wd)=0 v(wwlb12)={vdd}
.nodeset v(xperiphery.xwl12.nrt)={vdd} v(xperiphery.xwl12.nrd)={vdd} v(xperiphery.xwl12.nwt)={vdd} v(xperiphery.xwl12.sleepb)={vdd}
.nodeset v(xperiphery.xwl12.rd)=0 v(rwl12)=0 v(wwl12)=0 v(xperiphery.xwl12.nrs)={0.041*vdd}
.nodeset v(rwlb12)={vdd} v(xperiphery.xwl12.nws)={0.041*vdd} v(xperiphery.xwl13.nwr)={vdd} v(xperiphery.xwl13.wd)=0
.nodeset v(wwlb13)={vdd} v(xperiphery.xwl13.nrt)={vdd} v(xperiphery.xwl13.nrd)={vdd} v(xperiphery.xwl13.nwt)={vdd}
.nodeset v(xperiphery.xwl13.sleepb)={vdd} v(xperiphery.xwl13.rd)=0 v(rwl13)=0 v(wwl13)=0
.nodeset v(xperiphery.xwl13.nrs)={0.041*vdd} v(rwlb13)={vdd} v(xperiphery.xwl13.nws)={0.041*vdd} v(xperiphery.xwl14.nwr)={vdd}
.nodeset v(xperiphery.xwl14.wd)=0 v(wwlb14)={vdd} v(xperiphery.xwl14.nrt)={vdd} v(xperiphery.xwl14.nrd)={vdd}
.nodeset v(xperiphery.xwl14.nwt)={vdd} v(xperiphery.xwl14.sleepb)={vdd} v(xperiphery.xwl14.rd)=0 v(rwl14)=0
.nodeset v(wwl14)=0 v(xperiphery.xwl14.nrs)={0.041*vdd} v(rwlb14)={vdd} v(xperiphery.xwl14.nws)={0.041*vdd}
.nodeset v(xperiphery.xwl15.nwr)={vdd} v(xperiphery.xwl15.wd)=0 v(wwlb15)={vdd} v(xperiphery.xwl15.nrt)={vdd}
.nodeset v(xperiphery.xwl15.nrd)={vdd} v(xperiphery.xwl15.nwt)={vdd} v(xperiphery.xwl15.sleepb)={vdd} v(xperiphery.xwl15.rd)=0
.nodeset v(rwl15)=0 v(wwl15)=0 v(xperiphery.xwl15.nrs)={0.041*vdd} v(rwlb15)={vdd}
.nodeset v(xperiphery.xwl15.nws)={0.041*vdd} v(wbl0)=0 v(xperiphery.xwd0.wn)={vdd} v(xperiphery.xwd0.sleepb)={vdd}
.nodeset v(xperiphery.xwd0.ns)=0 v(xperiphery.xwd0.rbl)=0 v(wbl1)=0 v(xperiphery.xwd1.wn)={vdd}
.nodeset v(xperiphery.xwd1.sleepb)={vdd} v(xperiphery.xwd1.ns)=0 v(xperiphery.xwd1.rbl)=0 v(wbl2)=0
.nodeset v(xperiphery.xwd2.wn)={vdd} v(xperiphery.xwd2.sleepb)={vdd} v(xperiphery.xwd2.ns)=0 v(xperiphery.xwd2.rbl)=0
.nodeset v(wbl3)=0 v(xperiphery.xwd3.wn)={vdd} v(xperiphery.xwd3.sleepb)={vdd} v(xperiphery.xwd3.ns)=0
.nodeset v(xperiphery.xwd3.rbl)=0 v(wbl4)=0 v(xperiphery.xwd4.wn)={vdd} v(xperiphery.xwd4.sleepb)={vdd}
.nodeset v(xperiphery.xwd4.ns)=0 v(xperiphery.xwd4.rbl)=0 v(wbl5)=0 v(xperiphery.xwd5.wn)={vdd}
.nodeset v(xperiphery.xwd5.sleepb)={vdd} v(xperiphery.xwd5.ns)=0 v(xperiphery.xwd5.rbl)=0 v(wbl6)=0
.nodeset v(xperiphery.xwd6.wn)={vdd} v(xperiphery.xwd6.sleepb)={vdd} v(xperiphery.xwd6.ns)=0 v(xperiphery.xwd6.rbl)=0
.nodeset v(wbl7)=0 v(xperiphery.xwd7.wn)={vdd} v(xperiphery.xwd7.sleepb)={vdd} v(xperiphery.xwd7.ns)=0
.nodeset v(xperiphery.xwd7.rbl)=0 v(wbl8)=0 v(xperiphery.xwd8.wn)={vdd} v(xperiphery.xwd8.sleepb)={vdd}
.nodeset v(xperiphery.xwd8.ns)=0 v(xperiphery.xwd8.rbl)=0 v(wbl9)=0 v(xperiphery.xwd9.wn)={vdd}
.nodeset v(xperiphery.xwd9.sleepb)={vdd} v(xperiphery.xwd9.ns)=0 v(xperiphery.xwd9.rbl)=0 v(wbl10)=0
.nodeset v(xperiphery.xwd10.wn)={vdd} v(xperiphery.xwd10.sleepb)={vdd} v(xperiphery.xwd10.ns)=0 v(xperiphery.xwd10.rbl)=0
.nodeset v(wbl11)=0 v(xperiphery.xwd11.wn)={vdd} v(xperiphery.xwd11.sleepb)={vdd} v(xperiphery.xwd11.ns)=0
.nodeset v(xperiphery.xwd11.rbl)=0 v(wbl12)=0 v(xperiphery.xwd12.wn)={vdd} v(xperiphery.xwd12.sleepb)={vdd}
.nodeset v(xperiphery.xwd12.ns)=0 v(xperiphery.xwd12.rbl)=0 v(wbl13)=0 v(xperiphery.xwd13.wn)={vdd}
.nodeset v(xperiphery.xwd13.sleepb)={vdd} v(xperiphery.xwd13.ns)=0 v(xperiphery.xwd13.rbl)=0 v(wbl14)=0
.nodeset v(xperiphery.xwd14.wn)={vdd} v(xperiphery.xwd14.sleepb)={vdd} v(xperiphery.xwd14.ns)=0 v(xperiphery.xwd14.rbl)=0
.nodeset v(wbl15)=0 v(xperiphery.xwd15.wn)={vdd} v(xperiphery.xwd15.sleepb)={vdd} v(xperiphery.xwd15.ns)=0
.nodeset v(xperiphery.xwd15.rbl)=0 v(xperiphery.xrr0.z)=0 v(q0)={vdd} v(xperiphery.xrr0.w)=0
.nodeset v(xperiphery.xrr0.zb)={vdd} v(rbl0)=0 v(xperiphery.xrr0.y)={vdd} v(xperiphery.xrr0.renb)={vdd}
.nodeset v(xperiphery.xrr0.dl)=0 v(xperiphery.xrr1.z)=0 v(q1)={vdd} v(xperiphery.xrr1.w)=0
.nodeset v(xperiphery.xrr1.zb)={vdd} v(rbl1)=0 v(xperiphery.xrr1.y)={vdd} v(xperiphery.xrr1.renb)={vdd}
.nodeset v(xperiphery.xrr1.dl)=0 v(xperiphery.xrr2.z)=0 v(q2)={vdd} v(xperiphery.xrr2.w)=0
.nodeset v(xperiphery.xrr2.zb)={vdd} v(rbl2)=0 v(xperiphery.xrr2.y)={vdd} v(xperiphery.xrr2.renb)={vdd}
.nodeset v(xperiphery.xrr2.dl)=0 v(xperiphery.xrr3.z)=0 v(q3)={vdd} v(xperiphery.xrr3.w)=0
.nodeset v(xperiphery.xrr3.zb)={vdd} v(rbl3)=0 v(xperiphery.xrr3.y)={vdd} v(xperiphery.xrr3.renb)={vdd}
.nodeset v(xperiphery.xrr3.dl)=0 v(xperiphery.xrr4.z)=0 v(q4)={vdd} v(xperiphery.xrr4.w)=0
.nodeset v(xperiphery.xrr4.zb)={vdd} v(rbl4)=0 v(xperiphery.xrr4.y)={vdd} v(xperiphery.xrr4.renb)={vdd}
.nodeset v(xperiphery.xrr4.dl)=0 v(xperiphery.xrr5.z)=0 v(q5)={vdd} v(xperiphery.xrr5.w)=0
.nodeset v(xperiphery.xrr5.zb)={vdd} v(rbl5)=0 v(xperiphery.xrr5.y)={vdd} v(xperiphery.xrr5.renb)={vdd}
.nodeset v(xperiphery.xrr5.dl)=0 v(xperiphery.xrr6.z)=0 v(q6)={vdd} v(xperiphery.xrr6.w)=0
.nodeset v(xperiphery.xrr6.zb)={vdd} v(rbl6)=0 v(xperiphery.xrr6.y)={vdd} v(xperiphery.xrr6.renb)={vdd}
.nodeset v(xperiphery.xrr6.dl)=0 v(xperiphery.xrr7.z)=0 v(q7)={vdd} v(xperiphery.xrr7.w)=0
.nodeset v(xperiphery.xrr7.zb)={vdd} v(rbl7)=0 v(xperiphery.xrr7.y)={vdd} v(xperiphery.xrr7.renb)={vdd}
.nodeset v(xperiphery.xrr7.dl)=0 v(xperiphery.xrr8.z)=0 v(q8)={vdd} v(xperiphery.xrr8.w)=0
.nodeset v(xperiphery.xrr8.zb)={vdd} v(rbl8)=0 v(xperiphery.xrr8.y)={vdd} v(xperiphery.xrr8.renb)={vdd}
.nodeset v(xperiphery.xrr8.dl)=0 v(xperiphery.xrr9.z)=0 v(q9)={vdd} v(xperiphery.xrr9.w)=0
.nodeset v(xperiphery.xrr9.zb)={vdd} v(rbl9)=0 v(xperiphery.xrr9.y)={vdd} v(xperiphery.xrr9.renb)={vdd}
.nodeset v(xperiphery.xrr9.dl)=0 v(xperiphery.xrr10.z)=0 v(q10)={vdd} v(xperiphery.xrr10.w)=0
.nodeset v(xperiphery.xrr10.zb)={vdd} v(rbl10)=0 v(xperiphery.xrr10.y)={vdd} v(xperiphery.xrr10.renb)={vdd}
.nodeset v(xperiphery.xrr10.dl)=0 v(xperiphery.xrr11.z)=0 v(q11)={vdd} v(xperiphery.xrr11.w)=0
.nodeset v(xperiphery.xrr11.zb)={vdd} v(rbl11)=0 v(xperiphery.xrr11.y)={vdd} v(xperiphery.xrr11.renb)={vdd}
.nodeset v(xperiphery.xrr11.dl)=0 v(xperiphery.xrr12.z)=0 v(q12)={vdd} v(xperiphery.xrr12.w)=0
.nodeset v(xperiphery.xrr12.zb)={vdd} v(rbl12)=0 v(xperiphery.xrr12.y)={vdd} v(xperiphery.xrr12.renb)={vdd}
.nodeset v(xperiphery.xrr12.dl)=0 v(xperiphery.xrr13.z)=0 v(q13)={vdd} v(xperiphery.xrr13.w)=0
.nodeset v(xperiphery.xrr13.zb)={vdd} v(rbl13)=0 v(xperiphery.xrr13.y)={vdd} v(xperiphery.xrr13.renb)={vdd}
.nodeset v(xperiphery.xrr13.dl)=0 v(xperiphery.xrr14.z)=0 v(q14)={vdd} v(xperiphery.xrr14.w)=0
.nodeset v(xperiphery.xrr14.zb)={vdd} v(rbl14)=0 v(xperiphery.xrr14.y)={vdd} v(xperiphery.xrr14.renb)={vdd}
.nodeset v(xperiphery.xrr14.dl)=0 v(xperiphery.xrr15.z)=0 v(q15)={vdd} v(xperiphery.xrr15.w)=0
.nodeset v(xperiphery.xrr15.zb)={vdd} v(rbl15)=0 v(xperiphery.xrr15.y)={vdd} v(xperiphery.xrr15.renb)={vdd}
.nodeset v(xperiphery.xrr15.dl)=0 v(xlq0.net1)=0 v(ql0)={vdd} v(xlq1.net1)=0
.nodeset v(ql1)={vdd} v(xlq2.net1)=0 v(ql2)={vdd} v(xlq3.net1)=0
.nodeset v(ql3)={vdd} v(xlq4.net1)=0 v(ql4)={vdd} v(xlq5.net1)=0
.nodeset v(ql5)={vdd} v(xlq6.net1)=0 v(ql6)={vdd} v(xlq7.net1)=0
.nodeset v(ql7)={vdd} v(xlq8.net1)=0 v(ql8)={vdd} v(xlq9.net1)=0
.nodeset v(ql9)={vdd} v(xlq10.net1)=0 v(ql10)={vdd} v(xlq11.net1)=0
.nodeset v(ql11)={vdd} v(xlq12.net1)=0 v(ql12)={vdd} v(xlq13.net1)=0
.nodeset v(ql13)={vdd} v(xlq14.net1)=0 v(ql14)={vdd} v(xlq15.net1)=0
.nodeset v(ql15)={vdd}
