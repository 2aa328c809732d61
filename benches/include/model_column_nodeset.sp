* Starting guesses for the operating point of the model column deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* 1.2 V, 27 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(vret)={vret} v(xtielo.net3)=0 v(xtielo.net2)={0.967*vdd}
.nodeset v(low)=0 v(xtielo.net1)={vdd} v(sleep_src)={vdd} v(xbsleep.net1)=0
.nodeset v(sleepl)={vdd} v(hold_src)={vdd} v(xbhold.net1)=0 v(hold)={vdd}
.nodeset v(ren_src)=0 v(xbren.net1)={vdd} v(ren)=0 v(xbrow.net1)=0
.nodeset v(row15)={vdd} v(vdda)={vret} v(xpower.sleepb)=0 v(xpower.ga)={vdd}
.nodeset v(xpower.na)={vdd} v(xpower.gr)=0 v(xpower.nas)={0.040*vdd} v(xpower.nr)=0
.nodeset v(xpower.nrs)=0 v(xpower.nrb)={vdd} v(xpower.nab)=0 v(xwl0.nwr)={vdd}
.nodeset v(xwl0.wd)=0 v(wwlb0)={vdd} v(xwl0.nrt)={vdd} v(xwl0.nrd)={vdd}
.nodeset v(xwl0.nwt)={vdd} v(xwl0.sleepb)=0 v(xwl0.rd)=0 v(rwl0)=0
.nodeset v(wwl0)=0 v(xwl0.nrs)={0.041*vdd} v(rwlb0)={vdd} v(xwl0.nws)={0.041*vdd}
.nodeset v(xwl1.nwr)={vdd} v(xwl1.wd)=0 v(wwlb1)={vdd} v(xwl1.nrt)={vdd}
.nodeset v(xwl1.nrd)={vdd} v(xwl1.nwt)={vdd} v(xwl1.sleepb)=0 v(xwl1.rd)=0
.nodeset v(rwl1)=0 v(wwl1)=0 v(xwl1.nrs)={0.041*vdd} v(rwlb1)={vdd}
.nodeset v(xwl1.nws)={0.041*vdd} v(xwl2.nwr)={vdd} v(xwl2.wd)=0 v(wwlb2)={vdd}
.nodeset v(xwl2.nrt)={vdd} v(xwl2.nrd)={vdd} v(xwl2.nwt)={vdd} v(xwl2.sleepb)=0
.nodeset v(xwl2.rd)=0 v(rwl2)=0 v(wwl2)=0 v(xwl2.nrs)={0.041*vdd}
.nodeset v(rwlb2)={vdd} v(xwl2.nws)={0.041*vdd} v(xwl3.nwr)={vdd} v(xwl3.wd)=0
.nodeset v(wwlb3)={vdd} v(xwl3.nrt)={vdd} v(xwl3.nrd)={vdd} v(xwl3.nwt)={vdd}
.nodeset v(xwl3.sleepb)=0 v(xwl3.rd)=0 v(rwl3)=0 v(wwl3)=0
.nodeset v(xwl3.nrs)={0.041*vdd} v(rwlb3)={vdd} v(xwl3.nws)={0.041*vdd} v(xwl4.nwr)={vdd}
.nodeset v(xwl4.wd)=0 v(wwlb4)={vdd} v(xwl4.nrt)={vdd} v(xwl4.nrd)={vdd}
.nodeset v(xwl4.nwt)={vdd} v(xwl4.sleepb)=0 v(xwl4.rd)=0 v(rwl4)=0
.nodeset v(wwl4)=0 v(xwl4.nrs)={0.041*vdd} v(rwlb4)={vdd} v(xwl4.nws)={0.041*vdd}
.nodeset v(xwl5.nwr)={vdd} v(xwl5.wd)=0 v(wwlb5)={vdd} v(xwl5.nrt)={vdd}
.nodeset v(xwl5.nrd)={vdd} v(xwl5.nwt)={vdd} v(xwl5.sleepb)=0 v(xwl5.rd)=0
.nodeset v(rwl5)=0 v(wwl5)=0 v(xwl5.nrs)={0.041*vdd} v(rwlb5)={vdd}
.nodeset v(xwl5.nws)={0.041*vdd} v(xwl6.nwr)={vdd} v(xwl6.wd)=0 v(wwlb6)={vdd}
.nodeset v(xwl6.nrt)={vdd} v(xwl6.nrd)={vdd} v(xwl6.nwt)={vdd} v(xwl6.sleepb)=0
.nodeset v(xwl6.rd)=0 v(rwl6)=0 v(wwl6)=0 v(xwl6.nrs)={0.041*vdd}
.nodeset v(rwlb6)={vdd} v(xwl6.nws)={0.041*vdd} v(xwl7.nwr)={vdd} v(xwl7.wd)=0
.nodeset v(wwlb7)={vdd} v(xwl7.nrt)={vdd} v(xwl7.nrd)={vdd} v(xwl7.nwt)={vdd}
.nodeset v(xwl7.sleepb)=0 v(xwl7.rd)=0 v(rwl7)=0 v(wwl7)=0
.nodeset v(xwl7.nrs)={0.041*vdd} v(rwlb7)={vdd} v(xwl7.nws)={0.041*vdd} v(xwl8.nwr)={vdd}
.nodeset v(xwl8.wd)=0 v(wwlb8)={vdd} v(xwl8.nrt)={vdd} v(xwl8.nrd)={vdd}
.nodeset v(xwl8.nwt)={vdd} v(xwl8.sleepb)=0 v(xwl8.rd)=0 v(rwl8)=0
.nodeset v(wwl8)=0 v(xwl8.nrs)={0.041*vdd} v(rwlb8)={vdd} v(xwl8.nws)={0.041*vdd}
.nodeset v(xwl9.nwr)={vdd} v(xwl9.wd)=0 v(wwlb9)={vdd} v(xwl9.nrt)={vdd}
.nodeset v(xwl9.nrd)={vdd} v(xwl9.nwt)={vdd} v(xwl9.sleepb)=0 v(xwl9.rd)=0
.nodeset v(rwl9)=0 v(wwl9)=0 v(xwl9.nrs)={0.041*vdd} v(rwlb9)={vdd}
.nodeset v(xwl9.nws)={0.041*vdd} v(xwl10.nwr)={vdd} v(xwl10.wd)=0 v(wwlb10)={vdd}
.nodeset v(xwl10.nrt)={vdd} v(xwl10.nrd)={vdd} v(xwl10.nwt)={vdd} v(xwl10.sleepb)=0
.nodeset v(xwl10.rd)=0 v(rwl10)=0 v(wwl10)=0 v(xwl10.nrs)={0.041*vdd}
.nodeset v(rwlb10)={vdd} v(xwl10.nws)={0.041*vdd} v(xwl11.nwr)={vdd} v(xwl11.wd)=0
.nodeset v(wwlb11)={vdd} v(xwl11.nrt)={vdd} v(xwl11.nrd)={vdd} v(xwl11.nwt)={vdd}
.nodeset v(xwl11.sleepb)=0 v(xwl11.rd)=0 v(rwl11)=0 v(wwl11)=0
.nodeset v(xwl11.nrs)={0.041*vdd} v(rwlb11)={vdd} v(xwl11.nws)={0.041*vdd} v(xwl12.nwr)={vdd}
.nodeset v(xwl12.wd)=0 v(wwlb12)={vdd} v(xwl12.nrt)={vdd} v(xwl12.nrd)={vdd}
.nodeset v(xwl12.nwt)={vdd} v(xwl12.sleepb)=0 v(xwl12.rd)=0 v(rwl12)=0
.nodeset v(wwl12)=0 v(xwl12.nrs)={0.041*vdd} v(rwlb12)={vdd} v(xwl12.nws)={0.041*vdd}
.nodeset v(xwl13.nwr)={vdd} v(xwl13.wd)=0 v(wwlb13)={vdd} v(xwl13.nrt)={vdd}
.nodeset v(xwl13.nrd)={vdd} v(xwl13.nwt)={vdd} v(xwl13.sleepb)=0 v(xwl13.rd)=0
.nodeset v(rwl13)=0 v(wwl13)=0 v(xwl13.nrs)={0.041*vdd} v(rwlb13)={vdd}
.nodeset v(xwl13.nws)={0.041*vdd} v(xwl14.nwr)={vdd} v(xwl14.wd)=0 v(wwlb14)={vdd}
.nodeset v(xwl14.nrt)={vdd} v(xwl14.nrd)={vdd} v(xwl14.nwt)={vdd} v(xwl14.sleepb)=0
.nodeset v(xwl14.rd)=0 v(rwl14)=0 v(wwl14)=0 v(xwl14.nrs)={0.041*vdd}
.nodeset v(rwlb14)={vdd} v(xwl14.nws)={0.041*vdd} v(xwl15.nwr)={vdd} v(xwl15.wd)=0
.nodeset v(wwlb15)={vdd} v(xwl15.nrt)={vdd} v(xwl15.nrd)={vdd} v(xwl15.nwt)={vdd}
.nodeset v(xwl15.sleepb)=0 v(xwl15.rd)=0 v(rwl15)=0 v(wwl15)=0
.nodeset v(xwl15.nrs)={0.858*vdd} v(rwlb15)={vdd} v(xwl15.nws)={0.858*vdd} v(wbl0)=0
.nodeset v(xwd0.wn)={vdd} v(xwd0.sleepb)=0 v(xwd0.ns)={0.040*vdd} v(xwd0.rbl)=0
.nodeset v(wbl1)=0 v(xwd1.wn)={vdd} v(xwd1.sleepb)=0 v(xwd1.ns)={0.040*vdd}
.nodeset v(xwd1.rbl)=0 v(wbl2)=0 v(xwd2.wn)={vdd} v(xwd2.sleepb)=0
.nodeset v(xwd2.ns)={0.040*vdd} v(xwd2.rbl)=0 v(wbl3)=0 v(xwd3.wn)={vdd}
.nodeset v(xwd3.sleepb)=0 v(xwd3.ns)={0.040*vdd} v(xwd3.rbl)=0 v(wbl4)=0
.nodeset v(xwd4.wn)={vdd} v(xwd4.sleepb)=0 v(xwd4.ns)={0.040*vdd} v(xwd4.rbl)=0
.nodeset v(wbl5)=0 v(xwd5.wn)={vdd} v(xwd5.sleepb)=0 v(xwd5.ns)={0.040*vdd}
.nodeset v(xwd5.rbl)=0 v(wbl6)=0 v(xwd6.wn)={vdd} v(xwd6.sleepb)=0
.nodeset v(xwd6.ns)={0.040*vdd} v(xwd6.rbl)=0 v(wbl7)=0 v(xwd7.wn)={vdd}
.nodeset v(xwd7.sleepb)=0 v(xwd7.ns)={0.040*vdd} v(xwd7.rbl)=0 v(wbl8)=0
.nodeset v(xwd8.wn)={vdd} v(xwd8.sleepb)=0 v(xwd8.ns)={0.040*vdd} v(xwd8.rbl)=0
.nodeset v(wbl9)=0 v(xwd9.wn)={vdd} v(xwd9.sleepb)=0 v(xwd9.ns)={0.040*vdd}
.nodeset v(xwd9.rbl)=0 v(wbl10)=0 v(xwd10.wn)={vdd} v(xwd10.sleepb)=0
.nodeset v(xwd10.ns)={0.040*vdd} v(xwd10.rbl)=0 v(wbl11)=0 v(xwd11.wn)={vdd}
.nodeset v(xwd11.sleepb)=0 v(xwd11.ns)={0.040*vdd} v(xwd11.rbl)=0 v(wbl12)=0
.nodeset v(xwd12.wn)={vdd} v(xwd12.sleepb)=0 v(xwd12.ns)={0.040*vdd} v(xwd12.rbl)=0
.nodeset v(wbl13)=0 v(xwd13.wn)={vdd} v(xwd13.sleepb)=0 v(xwd13.ns)={0.040*vdd}
.nodeset v(xwd13.rbl)=0 v(wbl14)=0 v(xwd14.wn)={vdd} v(xwd14.sleepb)=0
.nodeset v(xwd14.ns)={0.040*vdd} v(xwd14.rbl)=0 v(wbl15)=0 v(xwd15.wn)={vdd}
.nodeset v(xwd15.sleepb)=0 v(xwd15.ns)={0.040*vdd} v(xwd15.rbl)=0 v(q0)=0
.nodeset v(xrr0.w)={vdd} v(rbl0)=0 v(xrr0.y)={vdd} v(xrr0.renb)={vdd}
.nodeset v(xrr0.dl)=0 v(q1)=0 v(xrr1.w)={vdd} v(rbl1)=0
.nodeset v(xrr1.y)={vdd} v(xrr1.renb)={vdd} v(xrr1.dl)=0 v(q2)=0
.nodeset v(xrr2.w)={vdd} v(rbl2)=0 v(xrr2.y)={vdd} v(xrr2.renb)={vdd}
.nodeset v(xrr2.dl)=0 v(q3)=0 v(xrr3.w)={vdd} v(rbl3)=0
.nodeset v(xrr3.y)={vdd} v(xrr3.renb)={vdd} v(xrr3.dl)=0 v(q4)=0
.nodeset v(xrr4.w)={vdd} v(rbl4)=0 v(xrr4.y)={vdd} v(xrr4.renb)={vdd}
.nodeset v(xrr4.dl)=0 v(q5)=0 v(xrr5.w)={vdd} v(rbl5)=0
.nodeset v(xrr5.y)={vdd} v(xrr5.renb)={vdd} v(xrr5.dl)=0 v(q6)=0
.nodeset v(xrr6.w)={vdd} v(rbl6)=0 v(xrr6.y)={vdd} v(xrr6.renb)={vdd}
.nodeset v(xrr6.dl)=0 v(q7)=0 v(xrr7.w)={vdd} v(rbl7)=0
.nodeset v(xrr7.y)={vdd} v(xrr7.renb)={vdd} v(xrr7.dl)=0 v(q8)=0
.nodeset v(xrr8.w)={vdd} v(rbl8)=0 v(xrr8.y)={vdd} v(xrr8.renb)={vdd}
.nodeset v(xrr8.dl)=0 v(q9)=0 v(xrr9.w)={vdd} v(rbl9)=0
.nodeset v(xrr9.y)={vdd} v(xrr9.renb)={vdd} v(xrr9.dl)=0 v(q10)=0
.nodeset v(xrr10.w)={vdd} v(rbl10)=0 v(xrr10.y)={vdd} v(xrr10.renb)={vdd}
.nodeset v(xrr10.dl)=0 v(q11)=0 v(xrr11.w)={vdd} v(rbl11)=0
.nodeset v(xrr11.y)={vdd} v(xrr11.renb)={vdd} v(xrr11.dl)=0 v(q12)=0
.nodeset v(xrr12.w)={vdd} v(rbl12)=0 v(xrr12.y)={vdd} v(xrr12.renb)={vdd}
.nodeset v(xrr12.dl)=0 v(q13)=0 v(xrr13.w)={vdd} v(rbl13)=0
.nodeset v(xrr13.y)={vdd} v(xrr13.renb)={vdd} v(xrr13.dl)=0 v(q14)=0
.nodeset v(xrr14.w)={vdd} v(rbl14)=0 v(xrr14.y)={vdd} v(xrr14.renb)={vdd}
.nodeset v(xrr14.dl)=0 v(q15)=0 v(xrr15.w)={vdd} v(rbl15)=0
.nodeset v(xrr15.y)={vdd} v(xrr15.renb)={vdd} v(xrr15.dl)=0 v(xlq0.net1)={vdd}
.nodeset v(ql0)=0 v(xlq1.net1)={vdd} v(ql1)=0 v(xlq2.net1)={vdd}
.nodeset v(ql2)=0 v(xlq3.net1)={vdd} v(ql3)=0 v(xlq4.net1)={vdd}
.nodeset v(ql4)=0 v(xlq5.net1)={vdd} v(ql5)=0 v(xlq6.net1)={vdd}
.nodeset v(ql6)=0 v(xlq7.net1)={vdd} v(ql7)=0 v(xlq8.net1)={vdd}
.nodeset v(ql8)=0 v(xlq9.net1)={vdd} v(ql9)=0 v(xlq10.net1)={vdd}
.nodeset v(ql10)=0 v(xlq11.net1)={vdd} v(ql11)=0 v(xlq12.net1)={vdd}
.nodeset v(ql12)=0 v(xlq13.net1)={vdd} v(ql13)=0 v(xlq14.net1)={vdd}
.nodeset v(ql14)=0 v(xlq15.net1)={vdd} v(ql15)=0
