* Starting guesses for the operating point of the wake deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* tt, 1.2 V, 85 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(vret)={vret} v(clkin)=0 v(xclk.net1)={vdd}
.nodeset v(clk)=0 v(reset)=0 v(anext)={vdd} v(wenext)={vdd}
.nodeset v(dnext)={vdd} v(xfa.net12)=0 v(xfa.net2)={vdd} v(xfa.net5)=0
.nodeset v(xfa.clkneg)={vdd} v(xfa.net11)={0.043*vdd} v(xfa.db)={vdd} v(xfa.net10)={0.851*vdd}
.nodeset v(xfa.net6)={vdd} v(xfa.clkpos)=0 v(xfa.net9)={0.060*vdd} v(xfa.net4)=0
.nodeset v(xfa.net8)=0 v(a)=0 v(xfa.net1)={vdd} v(xfa.net3)={0.162*vdd}
.nodeset v(xfa.net7)={vdd} v(xfwe.net12)=0 v(xfwe.net2)={vdd} v(xfwe.net5)=0
.nodeset v(xfwe.clkneg)={vdd} v(xfwe.net11)={0.043*vdd} v(xfwe.db)={vdd} v(xfwe.net10)={0.851*vdd}
.nodeset v(xfwe.net6)={vdd} v(xfwe.clkpos)=0 v(xfwe.net9)={0.060*vdd} v(xfwe.net4)=0
.nodeset v(xfwe.net8)=0 v(we)=0 v(xfwe.net1)={vdd} v(xfwe.net3)={0.162*vdd}
.nodeset v(xfwe.net7)={vdd} v(xfd.net12)=0 v(xfd.net2)={vdd} v(xfd.net5)=0
.nodeset v(xfd.clkneg)={vdd} v(xfd.net11)={0.043*vdd} v(xfd.db)={vdd} v(xfd.net10)={0.851*vdd}
.nodeset v(xfd.net6)={vdd} v(xfd.clkpos)=0 v(xfd.net9)={0.060*vdd} v(xfd.net4)=0
.nodeset v(xfd.net8)=0 v(d)=0 v(xfd.net1)={vdd} v(xfd.net3)={0.162*vdd}
.nodeset v(xfd.net7)={vdd} v(sleepnext)={vdd} v(sleepclk)=0 v(xfs.net12)=0
.nodeset v(xfs.net2)={vdd} v(xfs.net5)=0 v(xfs.clkneg)={vdd} v(xfs.net11)={0.043*vdd}
.nodeset v(xfs.db)={vdd} v(xfs.net10)={0.851*vdd} v(xfs.net6)={vdd} v(xfs.clkpos)=0
.nodeset v(xfs.net9)={0.060*vdd} v(xfs.net4)=0 v(xfs.net8)=0 v(sleep)=0
.nodeset v(xfs.net1)={vdd} v(xfs.net3)={0.162*vdd} v(xfs.net7)={vdd} v(xdut.xperiphery.xcontrol.sleeplb)={vdd}
.nodeset v(xdut.xperiphery.sleepl)=0 v(xdut.xperiphery.xcontrol.rma)=0 v(xdut.xperiphery.xcontrol.rm)={vdd} v(xdut.xperiphery.xcontrol.rmb)={vdd}
.nodeset v(xdut.xperiphery.xcontrol.wenn)={vdd} v(xdut.xperiphery.wel)=0 v(xdut.xperiphery.xcontrol.rw)=0 v(xdut.xperiphery.xcontrol.renn)={vdd}
.nodeset v(xdut.xperiphery.ren)=0 v(xdut.xperiphery.xcontrol.rn)={vdd} v(xdut.xperiphery.xcontrol.rnt)={vdd} v(xdut.xperiphery.xcontrol.on1)={vdd}
.nodeset v(xdut.xperiphery.xcontrol.clkr)=0 v(xdut.xperiphery.clkdb)={vdd} v(xdut.xperiphery.clki)=0 v(xdut.xperiphery.clkb)={vdd}
.nodeset v(xdut.xperiphery.wen)=0 v(xdut.xperiphery.clkd)=0 v(xdut.xperiphery.xcontrol.welb)={vdd} v(xdut.xperiphery.xcontrol.re1)=0
.nodeset v(xdut.xperiphery.xcontrol.re2)=0 v(xdut.xperiphery.xcontrol.rns)=0 v(xdut.xperiphery.xcontrol.we2)=0 v(xdut.xperiphery.xcontrol.we1)={0.046*vdd}
.nodeset v(xdut.vdda)={vdd} v(xdut.xperiphery.xpower.sleepb)={vdd} v(xdut.xperiphery.xpower.ga)=0 v(xdut.xperiphery.xpower.na)=0
.nodeset v(xdut.xperiphery.xpower.gr)={vdd} v(xdut.xperiphery.xpower.nas)=0 v(xdut.xperiphery.xpower.nr)={vdd} v(xdut.xperiphery.xpower.nrs)={0.044*vdd}
.nodeset v(xdut.xperiphery.xpower.nrb)=0 v(xdut.xperiphery.xpower.nab)={vdd} v(xdut.xperiphery.xla0.y)=0 v(xdut.xperiphery.xla0.x)=0
.nodeset v(xdut.xperiphery.xla0.xb)={vdd} v(xdut.xperiphery.al0)=0 v(xdut.xperiphery.xla1.y)=0 v(xdut.xperiphery.xla1.x)=0
.nodeset v(xdut.xperiphery.xla1.xb)={vdd} v(xdut.xperiphery.al1)=0 v(xdut.xperiphery.xla2.y)=0 v(xdut.xperiphery.xla2.x)=0
.nodeset v(xdut.xperiphery.xla2.xb)={vdd} v(xdut.xperiphery.al2)=0 v(xdut.xperiphery.xla3.y)=0 v(xdut.xperiphery.xla3.x)=0
.nodeset v(xdut.xperiphery.xla3.xb)={vdd} v(xdut.xperiphery.al3)=0 v(xdut.xperiphery.xlwe.y)=0 v(xdut.xperiphery.xlwe.x)=0
.nodeset v(xdut.xperiphery.xlwe.xb)={vdd} v(xdut.xperiphery.xld0.y)=0 v(xdut.xperiphery.xld0.x)=0 v(xdut.xperiphery.xld0.xb)={vdd}
.nodeset v(xdut.xperiphery.dl0)=0 v(xdut.xperiphery.xld1.y)=0 v(xdut.xperiphery.xld1.x)=0 v(xdut.xperiphery.xld1.xb)={vdd}
.nodeset v(xdut.xperiphery.dl1)=0 v(xdut.xperiphery.xld2.y)=0 v(xdut.xperiphery.xld2.x)=0 v(xdut.xperiphery.xld2.xb)={vdd}
.nodeset v(xdut.xperiphery.dl2)=0 v(xdut.xperiphery.xld3.y)=0 v(xdut.xperiphery.xld3.x)=0 v(xdut.xperiphery.xld3.xb)={vdd}
.nodeset v(xdut.xperiphery.dl3)=0 v(xdut.xperiphery.xld4.y)=0 v(xdut.xperiphery.xld4.x)=0 v(xdut.xperiphery.xld4.xb)={vdd}
.nodeset v(xdut.xperiphery.dl4)=0 v(xdut.xperiphery.xld5.y)=0 v(xdut.xperiphery.xld5.x)=0 v(xdut.xperiphery.xld5.xb)={vdd}
.nodeset v(xdut.xperiphery.dl5)=0 v(xdut.xperiphery.xld6.y)=0 v(xdut.xperiphery.xld6.x)=0 v(xdut.xperiphery.xld6.xb)={vdd}
.nodeset v(xdut.xperiphery.dl6)=0 v(xdut.xperiphery.xld7.y)=0 v(xdut.xperiphery.xld7.x)=0 v(xdut.xperiphery.xld7.xb)={vdd}
.nodeset v(xdut.xperiphery.dl7)=0 v(xdut.xperiphery.xld8.y)=0 v(xdut.xperiphery.xld8.x)=0 v(xdut.xperiphery.xld8.xb)={vdd}
.nodeset v(xdut.xperiphery.dl8)=0 v(xdut.xperiphery.xld9.y)=0 v(xdut.xperiphery.xld9.x)=0 v(xdut.xperiphery.xld9.xb)={vdd}
.nodeset v(xdut.xperiphery.dl9)=0 v(xdut.xperiphery.xld10.y)=0 v(xdut.xperiphery.xld10.x)=0 v(xdut.xperiphery.xld10.xb)={vdd}
.nodeset v(xdut.xperiphery.dl10)=0 v(xdut.xperiphery.xld11.y)=0 v(xdut.xperiphery.xld11.x)=0 v(xdut.xperiphery.xld11.xb)={vdd}
.nodeset v(xdut.xperiphery.dl11)=0 v(xdut.xperiphery.xld12.y)=0 v(xdut.xperiphery.xld12.x)=0 v(xdut.xperiphery.xld12.xb)={vdd}
.nodeset v(xdut.xperiphery.dl12)=0 v(xdut.xperiphery.xld13.y)=0 v(xdut.xperiphery.xld13.x)=0 v(xdut.xperiphery.xld13.xb)={vdd}
.nodeset v(xdut.xperiphery.dl13)=0 v(xdut.xperiphery.xld14.y)=0 v(xdut.xperiphery.xld14.x)=0 v(xdut.xperiphery.xld14.xb)={vdd}
.nodeset v(xdut.xperiphery.dl14)=0 v(xdut.xperiphery.xld15.y)=0 v(xdut.xperiphery.xld15.x)=0 v(xdut.xperiphery.xld15.xb)={vdd}
.nodeset v(xdut.xperiphery.dl15)=0 v(xdut.xperiphery.xlsleep.y)=0 v(xdut.xperiphery.xlsleep.x)=0 v(xdut.xperiphery.xlsleep.xb)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.nh2)={vdd} v(xdut.xperiphery.xdecoder.ph2)=0 v(xdut.xperiphery.xdecoder.ph1)=0 v(xdut.xperiphery.xdecoder.nr7)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.ph0)={vdd} v(xdut.xperiphery.xdecoder.nr1)={vdd} v(xdut.xperiphery.xdecoder.nr11)={vdd} v(xdut.xperiphery.xdecoder.pl3)=0
.nodeset v(xdut.xperiphery.xdecoder.nr0)=0 v(xdut.xperiphery.xdecoder.pl0)={vdd} v(xdut.xperiphery.xdecoder.nr10)={vdd} v(xdut.xperiphery.xdecoder.nl1)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.a0b)={vdd} v(xdut.xperiphery.xdecoder.nh0)=0 v(xdut.xperiphery.xdecoder.nl3)={vdd} v(xdut.xperiphery.xdecoder.nr2)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.pl2)=0 v(xdut.xperiphery.xdecoder.ph3)=0 v(xdut.xperiphery.xdecoder.nr12)={vdd} v(xdut.xperiphery.xdecoder.a1b)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.nr3)={vdd} v(xdut.xperiphery.xdecoder.a3b)={vdd} v(xdut.xperiphery.xdecoder.nh1)={vdd} v(xdut.xperiphery.xdecoder.nl0)=0
.nodeset v(xdut.xperiphery.xdecoder.nr4)={vdd} v(xdut.xperiphery.xdecoder.nh3)={vdd} v(xdut.xperiphery.row10)=0 v(xdut.xperiphery.xdecoder.nr13)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.nr6)={vdd} v(xdut.xperiphery.row3)=0 v(xdut.xperiphery.row5)=0 v(xdut.xperiphery.xdecoder.nr5)={vdd}
.nodeset v(xdut.xperiphery.xdecoder.a2b)={vdd} v(xdut.xperiphery.xdecoder.pl1)=0 v(xdut.xperiphery.row12)=0 v(xdut.xperiphery.row13)=0
.nodeset v(xdut.xperiphery.xdecoder.nr15)={vdd} v(xdut.xperiphery.row2)=0 v(xdut.xperiphery.row15)=0 v(xdut.xperiphery.xdecoder.nl2)={vdd}
.nodeset v(xdut.xperiphery.row0)={vdd} v(xdut.xperiphery.xdecoder.nr9)={vdd} v(xdut.xperiphery.row14)=0 v(xdut.xperiphery.xdecoder.nr14)={vdd}
.nodeset v(xdut.xperiphery.row9)=0 v(xdut.xperiphery.row11)=0 v(xdut.xperiphery.row7)=0 v(xdut.xperiphery.row1)=0
.nodeset v(xdut.xperiphery.row8)=0 v(xdut.xperiphery.xdecoder.nr8)={vdd} v(xdut.xperiphery.row4)=0 v(xdut.xperiphery.row6)=0
.nodeset v(xdut.xperiphery.xwl0.nwr)={vdd} v(xdut.xperiphery.xwl0.wd)=0 v(xdut.wwlb0)={vdd} v(xdut.xperiphery.xwl0.nrt)={vdd}
.nodeset v(xdut.xperiphery.xwl0.nrd)={vdd} v(xdut.xperiphery.xwl0.nwt)={vdd} v(xdut.xperiphery.xwl0.sleepb)={vdd} v(xdut.xperiphery.xwl0.rd)=0
.nodeset v(xdut.rwl0)=0 v(xdut.wwl0)=0 v(xdut.xperiphery.xwl0.nrs)={0.853*vdd} v(xdut.rwlb0)={vdd}
.nodeset v(xdut.xperiphery.xwl0.nws)={0.853*vdd} v(xdut.xperiphery.xwl1.nwr)={vdd} v(xdut.xperiphery.xwl1.wd)=0 v(xdut.wwlb1)={vdd}
.nodeset v(xdut.xperiphery.xwl1.nrt)={vdd} v(xdut.xperiphery.xwl1.nrd)={vdd} v(xdut.xperiphery.xwl1.nwt)={vdd} v(xdut.xperiphery.xwl1.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwl1.rd)=0 v(xdut.rwl1)=0 v(xdut.wwl1)=0 v(xdut.xperiphery.xwl1.nrs)={0.045*vdd}
.nodeset v(xdut.rwlb1)={vdd} v(xdut.xperiphery.xwl1.nws)={0.045*vdd} v(xdut.xperiphery.xwl2.nwr)={vdd} v(xdut.xperiphery.xwl2.wd)=0
.nodeset v(xdut.wwlb2)={vdd} v(xdut.xperiphery.xwl2.nrt)={vdd} v(xdut.xperiphery.xwl2.nrd)={vdd} v(xdut.xperiphery.xwl2.nwt)={vdd}
.nodeset v(xdut.xperiphery.xwl2.sleepb)={vdd} v(xdut.xperiphery.xwl2.rd)=0 v(xdut.rwl2)=0 v(xdut.wwl2)=0
.nodeset v(xdut.xperiphery.xwl2.nrs)={0.045*vdd} v(xdut.rwlb2)={vdd} v(xdut.xperiphery.xwl2.nws)={0.045*vdd} v(xdut.xperiphery.xwl3.nwr)={vdd}
.nodeset v(xdut.xperiphery.xwl3.wd)=0 v(xdut.wwlb3)={vdd} v(xdut.xperiphery.xwl3.nrt)={vdd} v(xdut.xperiphery.xwl3.nrd)={vdd}
.nodeset v(xdut.xperiphery.xwl3.nwt)={vdd} v(xdut.xperiphery.xwl3.sleepb)={vdd} v(xdut.xperiphery.xwl3.rd)=0 v(xdut.rwl3)=0
.nodeset v(xdut.wwl3)=0 v(xdut.xperiphery.xwl3.nrs)={0.045*vdd} v(xdut.rwlb3)={vdd} v(xdut.xperiphery.xwl3.nws)={0.045*vdd}
.nodeset v(xdut.xperiphery.xwl4.nwr)={vdd} v(xdut.xperiphery.xwl4.wd)=0 v(xdut.wwlb4)={vdd} v(xdut.xperiphery.xwl4.nrt)={vdd}
.nodeset v(xdut.xperiphery.xwl4.nrd)={vdd} v(xdut.xperiphery.xwl4.nwt)={vdd} v(xdut.xperiphery.xwl4.sleepb)={vdd} v(xdut.xperiphery.xwl4.rd)=0
.nodeset v(xdut.rwl4)=0 v(xdut.wwl4)=0 v(xdut.xperiphery.xwl4.nrs)={0.045*vdd} v(xdut.rwlb4)={vdd}
.nodeset v(xdut.xperiphery.xwl4.nws)={0.045*vdd} v(xdut.xperiphery.xwl5.nwr)={vdd} v(xdut.xperiphery.xwl5.wd)=0 v(xdut.wwlb5)={vdd}
.nodeset v(xdut.xperiphery.xwl5.nrt)={vdd} v(xdut.xperiphery.xwl5.nrd)={vdd} v(xdut.xperiphery.xwl5.nwt)={vdd} v(xdut.xperiphery.xwl5.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwl5.rd)=0 v(xdut.rwl5)=0 v(xdut.wwl5)=0 v(xdut.xperiphery.xwl5.nrs)={0.045*vdd}
.nodeset v(xdut.rwlb5)={vdd} v(xdut.xperiphery.xwl5.nws)={0.045*vdd} v(xdut.xperiphery.xwl6.nwr)={vdd} v(xdut.xperiphery.xwl6.wd)=0
.nodeset v(xdut.wwlb6)={vdd} v(xdut.xperiphery.xwl6.nrt)={vdd} v(xdut.xperiphery.xwl6.nrd)={vdd} v(xdut.xperiphery.xwl6.nwt)={vdd}
.nodeset v(xdut.xperiphery.xwl6.sleepb)={vdd} v(xdut.xperiphery.xwl6.rd)=0 v(xdut.rwl6)=0 v(xdut.wwl6)=0
.nodeset v(xdut.xperiphery.xwl6.nrs)={0.045*vdd} v(xdut.rwlb6)={vdd} v(xdut.xperiphery.xwl6.nws)={0.045*vdd} v(xdut.xperiphery.xwl7.nwr)={vdd}
.nodeset v(xdut.xperiphery.xwl7.wd)=0 v(xdut.wwlb7)={vdd} v(xdut.xperiphery.xwl7.nrt)={vdd} v(xdut.xperiphery.xwl7.nrd)={vdd}
.nodeset v(xdut.xperiphery.xwl7.nwt)={vdd} v(xdut.xperiphery.xwl7.sleepb)={vdd} v(xdut.xperiphery.xwl7.rd)=0 v(xdut.rwl7)=0
.nodeset v(xdut.wwl7)=0 v(xdut.xperiphery.xwl7.nrs)={0.045*vdd} v(xdut.rwlb7)={vdd} v(xdut.xperiphery.xwl7.nws)={0.045*vdd}
.nodeset v(xdut.xperiphery.xwl8.nwr)={vdd} v(xdut.xperiphery.xwl8.wd)=0 v(xdut.wwlb8)={vdd} v(xdut.xperiphery.xwl8.nrt)={vdd}
.nodeset v(xdut.xperiphery.xwl8.nrd)={vdd} v(xdut.xperiphery.xwl8.nwt)={vdd} v(xdut.xperiphery.xwl8.sleepb)={vdd} v(xdut.xperiphery.xwl8.rd)=0
.nodeset v(xdut.rwl8)=0 v(xdut.wwl8)=0 v(xdut.xperiphery.xwl8.nrs)={0.045*vdd} v(xdut.rwlb8)={vdd}
.nodeset v(xdut.xperiphery.xwl8.nws)={0.045*vdd} v(xdut.xperiphery.xwl9.nwr)={vdd} v(xdut.xperiphery.xwl9.wd)=0 v(xdut.wwlb9)={vdd}
.nodeset v(xdut.xperiphery.xwl9.nrt)={vdd} v(xdut.xperiphery.xwl9.nrd)={vdd} v(xdut.xperiphery.xwl9.nwt)={vdd} v(xdut.xperiphery.xwl9.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwl9.rd)=0 v(xdut.rwl9)=0 v(xdut.wwl9)=0 v(xdut.xperiphery.xwl9.nrs)={0.045*vdd}
.nodeset v(xdut.rwlb9)={vdd} v(xdut.xperiphery.xwl9.nws)={0.045*vdd} v(xdut.xperiphery.xwl10.nwr)={vdd} v(xdut.xperiphery.xwl10.wd)=0
.nodeset v(xdut.wwlb10)={vdd} v(xdut.xperiphery.xwl10.nrt)={vdd} v(xdut.xperiphery.xwl10.nrd)={vdd} v(xdut.xperiphery.xwl10.nwt)={vdd}
.nodeset v(xdut.xperiphery.xwl10.sleepb)={vdd} v(xdut.xperiphery.xwl10.rd)=0 v(xdut.rwl10)=0 v(xdut.wwl10)=0
.nodeset v(xdut.xperiphery.xwl10.nrs)={0.045*vdd} v(xdut.rwlb10)={vdd} v(xdut.xperiphery.xwl10.nws)={0.045*vdd} v(xdut.xperiphery.xwl11.nwr)={vdd}
.nodeset v(xdut.xperiphery.xwl11.wd)=0 v(xdut.wwlb11)={vdd} v(xdut.xperiphery.xwl11.nrt)={vdd} v(xdut.xperiphery.xwl11.nrd)={vdd}
.nodeset v(xdut.xperiphery.xwl11.nwt)={vdd} v(xdut.xperiphery.xwl11.sleepb)={vdd} v(xdut.xperiphery.xwl11.rd)=0 v(xdut.rwl11)=0
.nodeset v(xdut.wwl11)=0 v(xdut.xperiphery.xwl11.nrs)={0.045*vdd} v(xdut.rwlb11)={vdd} v(xdut.xperiphery.xwl11.nws)={0.045*vdd}
.nodeset v(xdut.xperiphery.xwl12.nwr)={vdd} v(xdut.xperiphery.xwl12.wd)=0 v(xdut.wwlb12)={vdd} v(xdut.xperiphery.xwl12.nrt)={vdd}
.nodeset v(xdut.xperiphery.xwl12.nrd)={vdd} v(xdut.xperiphery.xwl12.nwt)={vdd} v(xdut.xperiphery.xwl12.sleepb)={vdd} v(xdut.xperiphery.xwl12.rd)=0
.nodeset v(xdut.rwl12)=0 v(xdut.wwl12)=0 v(xdut.xperiphery.xwl12.nrs)={0.045*vdd} v(xdut.rwlb12)={vdd}
.nodeset v(xdut.xperiphery.xwl12.nws)={0.045*vdd} v(xdut.xperiphery.xwl13.nwr)={vdd} v(xdut.xperiphery.xwl13.wd)=0 v(xdut.wwlb13)={vdd}
.nodeset v(xdut.xperiphery.xwl13.nrt)={vdd} v(xdut.xperiphery.xwl13.nrd)={vdd} v(xdut.xperiphery.xwl13.nwt)={vdd} v(xdut.xperiphery.xwl13.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwl13.rd)=0 v(xdut.rwl13)=0 v(xdut.wwl13)=0 v(xdut.xperiphery.xwl13.nrs)={0.045*vdd}
.nodeset v(xdut.rwlb13)={vdd} v(xdut.xperiphery.xwl13.nws)={0.045*vdd} v(xdut.xperiphery.xwl14.nwr)={vdd} v(xdut.xperiphery.xwl14.wd)=0
.nodeset v(xdut.wwlb14)={vdd} v(xdut.xperiphery.xwl14.nrt)={vdd} v(xdut.xperiphery.xwl14.nrd)={vdd} v(xdut.xperiphery.xwl14.nwt)={vdd}
.nodeset v(xdut.xperiphery.xwl14.sleepb)={vdd} v(xdut.xperiphery.xwl14.rd)=0 v(xdut.rwl14)=0 v(xdut.wwl14)=0
.nodeset v(xdut.xperiphery.xwl14.nrs)={0.045*vdd} v(xdut.rwlb14)={vdd} v(xdut.xperiphery.xwl14.nws)={0.045*vdd} v(xdut.xperiphery.xwl15.nwr)={vdd}
.nodeset v(xdut.xperiphery.xwl15.wd)=0 v(xdut.wwlb15)={vdd} v(xdut.xperiphery.xwl15.nrt)={vdd} v(xdut.xperiphery.xwl15.nrd)={vdd}
.nodeset v(xdut.xperiphery.xwl15.nwt)={vdd} v(xdut.xperiphery.xwl15.sleepb)={vdd} v(xdut.xperiphery.xwl15.rd)=0 v(xdut.rwl15)=0
.nodeset v(xdut.wwl15)=0 v(xdut.xperiphery.xwl15.nrs)={0.045*vdd} v(xdut.rwlb15)={vdd} v(xdut.xperiphery.xwl15.nws)={0.045*vdd}
.nodeset v(xdut.wbl0)=0 v(xdut.xperiphery.xwd0.wn)={vdd} v(xdut.xperiphery.xwd0.sleepb)={vdd} v(xdut.xperiphery.xwd0.ns)=0
.nodeset v(xdut.xperiphery.xwd0.rbl)=0 v(xdut.wbl1)=0 v(xdut.xperiphery.xwd1.wn)={vdd} v(xdut.xperiphery.xwd1.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwd1.ns)=0 v(xdut.xperiphery.xwd1.rbl)=0 v(xdut.wbl2)=0 v(xdut.xperiphery.xwd2.wn)={vdd}
.nodeset v(xdut.xperiphery.xwd2.sleepb)={vdd} v(xdut.xperiphery.xwd2.ns)=0 v(xdut.xperiphery.xwd2.rbl)=0 v(xdut.wbl3)=0
.nodeset v(xdut.xperiphery.xwd3.wn)={vdd} v(xdut.xperiphery.xwd3.sleepb)={vdd} v(xdut.xperiphery.xwd3.ns)=0 v(xdut.xperiphery.xwd3.rbl)=0
.nodeset v(xdut.wbl4)=0 v(xdut.xperiphery.xwd4.wn)={vdd} v(xdut.xperiphery.xwd4.sleepb)={vdd} v(xdut.xperiphery.xwd4.ns)=0
.nodeset v(xdut.xperiphery.xwd4.rbl)=0 v(xdut.wbl5)=0 v(xdut.xperiphery.xwd5.wn)={vdd} v(xdut.xperiphery.xwd5.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwd5.ns)=0 v(xdut.xperiphery.xwd5.rbl)=0 v(xdut.wbl6)=0 v(xdut.xperiphery.xwd6.wn)={vdd}
.nodeset v(xdut.xperiphery.xwd6.sleepb)={vdd} v(xdut.xperiphery.xwd6.ns)=0 v(xdut.xperiphery.xwd6.rbl)=0 v(xdut.wbl7)=0
.nodeset v(xdut.xperiphery.xwd7.wn)={vdd} v(xdut.xperiphery.xwd7.sleepb)={vdd} v(xdut.xperiphery.xwd7.ns)=0 v(xdut.xperiphery.xwd7.rbl)=0
.nodeset v(xdut.wbl8)=0 v(xdut.xperiphery.xwd8.wn)={vdd} v(xdut.xperiphery.xwd8.sleepb)={vdd} v(xdut.xperiphery.xwd8.ns)=0
.nodeset v(xdut.xperiphery.xwd8.rbl)=0 v(xdut.wbl9)=0 v(xdut.xperiphery.xwd9.wn)={vdd} v(xdut.xperiphery.xwd9.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwd9.ns)=0 v(xdut.xperiphery.xwd9.rbl)=0 v(xdut.wbl10)=0 v(xdut.xperiphery.xwd10.wn)={vdd}
.nodeset v(xdut.xperiphery.xwd10.sleepb)={vdd} v(xdut.xperiphery.xwd10.ns)=0 v(xdut.xperiphery.xwd10.rbl)=0 v(xdut.wbl11)=0
.nodeset v(xdut.xperiphery.xwd11.wn)={vdd} v(xdut.xperiphery.xwd11.sleepb)={vdd} v(xdut.xperiphery.xwd11.ns)=0 v(xdut.xperiphery.xwd11.rbl)=0
.nodeset v(xdut.wbl12)=0 v(xdut.xperiphery.xwd12.wn)={vdd} v(xdut.xperiphery.xwd12.sleepb)={vdd} v(xdut.xperiphery.xwd12.ns)=0
.nodeset v(xdut.xperiphery.xwd12.rbl)=0 v(xdut.wbl13)=0 v(xdut.xperiphery.xwd13.wn)={vdd} v(xdut.xperiphery.xwd13.sleepb)={vdd}
.nodeset v(xdut.xperiphery.xwd13.ns)=0 v(xdut.xperiphery.xwd13.rbl)=0 v(xdut.wbl14)=0 v(xdut.xperiphery.xwd14.wn)={vdd}
.nodeset v(xdut.xperiphery.xwd14.sleepb)={vdd} v(xdut.xperiphery.xwd14.ns)=0 v(xdut.xperiphery.xwd14.rbl)=0 v(xdut.wbl15)=0
.nodeset v(xdut.xperiphery.xwd15.wn)={vdd} v(xdut.xperiphery.xwd15.sleepb)={vdd} v(xdut.xperiphery.xwd15.ns)=0 v(xdut.xperiphery.xwd15.rbl)=0
.nodeset v(xdut.xperiphery.xrr0.z)=0 v(q0)={vdd} v(xdut.xperiphery.xrr0.w)=0 v(xdut.xperiphery.xrr0.zb)={vdd}
.nodeset v(xdut.rbl0)=0 v(xdut.xperiphery.xrr0.y)={vdd} v(xdut.xperiphery.xrr0.renb)={vdd} v(xdut.xperiphery.xrr0.dl)=0
.nodeset v(xdut.xperiphery.xrr1.z)=0 v(q1)={vdd} v(xdut.xperiphery.xrr1.w)=0 v(xdut.xperiphery.xrr1.zb)={vdd}
.nodeset v(xdut.rbl1)=0 v(xdut.xperiphery.xrr1.y)={vdd} v(xdut.xperiphery.xrr1.renb)={vdd} v(xdut.xperiphery.xrr1.dl)=0
.nodeset v(xdut.xperiphery.xrr2.z)=0 v(q2)={vdd} v(xdut.xperiphery.xrr2.w)=0 v(xdut.xperiphery.xrr2.zb)={vdd}
.nodeset v(xdut.rbl2)=0 v(xdut.xperiphery.xrr2.y)={vdd} v(xdut.xperiphery.xrr2.renb)={vdd} v(xdut.xperiphery.xrr2.dl)=0
.nodeset v(xdut.xperiphery.xrr3.z)=0 v(q3)={vdd} v(xdut.xperiphery.xrr3.w)=0 v(xdut.xperiphery.xrr3.zb)={vdd}
.nodeset v(xdut.rbl3)=0 v(xdut.xperiphery.xrr3.y)={vdd} v(xdut.xperiphery.xrr3.renb)={vdd} v(xdut.xperiphery.xrr3.dl)=0
.nodeset v(xdut.xperiphery.xrr4.z)=0 v(q4)={vdd} v(xdut.xperiphery.xrr4.w)=0 v(xdut.xperiphery.xrr4.zb)={vdd}
.nodeset v(xdut.rbl4)=0 v(xdut.xperiphery.xrr4.y)={vdd} v(xdut.xperiphery.xrr4.renb)={vdd} v(xdut.xperiphery.xrr4.dl)=0
.nodeset v(xdut.xperiphery.xrr5.z)=0 v(q5)={vdd} v(xdut.xperiphery.xrr5.w)=0 v(xdut.xperiphery.xrr5.zb)={vdd}
.nodeset v(xdut.rbl5)=0 v(xdut.xperiphery.xrr5.y)={vdd} v(xdut.xperiphery.xrr5.renb)={vdd} v(xdut.xperiphery.xrr5.dl)=0
.nodeset v(xdut.xperiphery.xrr6.z)=0 v(q6)={vdd} v(xdut.xperiphery.xrr6.w)=0 v(xdut.xperiphery.xrr6.zb)={vdd}
.nodeset v(xdut.rbl6)=0 v(xdut.xperiphery.xrr6.y)={vdd} v(xdut.xperiphery.xrr6.renb)={vdd} v(xdut.xperiphery.xrr6.dl)=0
.nodeset v(xdut.xperiphery.xrr7.z)=0 v(q7)={vdd} v(xdut.xperiphery.xrr7.w)=0 v(xdut.xperiphery.xrr7.zb)={vdd}
.nodeset v(xdut.rbl7)=0 v(xdut.xperiphery.xrr7.y)={vdd} v(xdut.xperiphery.xrr7.renb)={vdd} v(xdut.xperiphery.xrr7.dl)=0
.nodeset v(xdut.xperiphery.xrr8.z)=0 v(q8)={vdd} v(xdut.xperiphery.xrr8.w)=0 v(xdut.xperiphery.xrr8.zb)={vdd}
.nodeset v(xdut.rbl8)=0 v(xdut.xperiphery.xrr8.y)={vdd} v(xdut.xperiphery.xrr8.renb)={vdd} v(xdut.xperiphery.xrr8.dl)=0
.nodeset v(xdut.xperiphery.xrr9.z)=0 v(q9)={vdd} v(xdut.xperiphery.xrr9.w)=0 v(xdut.xperiphery.xrr9.zb)={vdd}
.nodeset v(xdut.rbl9)=0 v(xdut.xperiphery.xrr9.y)={vdd} v(xdut.xperiphery.xrr9.renb)={vdd} v(xdut.xperiphery.xrr9.dl)=0
.nodeset v(xdut.xperiphery.xrr10.z)=0 v(q10)={vdd} v(xdut.xperiphery.xrr10.w)=0 v(xdut.xperiphery.xrr10.zb)={vdd}
.nodeset v(xdut.rbl10)=0 v(xdut.xperiphery.xrr10.y)={vdd} v(xdut.xperiphery.xrr10.renb)={vdd} v(xdut.xperiphery.xrr10.dl)=0
.nodeset v(xdut.xperiphery.xrr11.z)=0 v(q11)={vdd} v(xdut.xperiphery.xrr11.w)=0 v(xdut.xperiphery.xrr11.zb)={vdd}
.nodeset v(xdut.rbl11)=0 v(xdut.xperiphery.xrr11.y)={vdd} v(xdut.xperiphery.xrr11.renb)={vdd} v(xdut.xperiphery.xrr11.dl)=0
.nodeset v(xdut.xperiphery.xrr12.z)=0 v(q12)={vdd} v(xdut.xperiphery.xrr12.w)=0 v(xdut.xperiphery.xrr12.zb)={vdd}
.nodeset v(xdut.rbl12)=0 v(xdut.xperiphery.xrr12.y)={vdd} v(xdut.xperiphery.xrr12.renb)={vdd} v(xdut.xperiphery.xrr12.dl)=0
.nodeset v(xdut.xperiphery.xrr13.z)=0 v(q13)={vdd} v(xdut.xperiphery.xrr13.w)=0 v(xdut.xperiphery.xrr13.zb)={vdd}
.nodeset v(xdut.rbl13)=0 v(xdut.xperiphery.xrr13.y)={vdd} v(xdut.xperiphery.xrr13.renb)={vdd} v(xdut.xperiphery.xrr13.dl)=0
.nodeset v(xdut.xperiphery.xrr14.z)=0 v(q14)={vdd} v(xdut.xperiphery.xrr14.w)=0 v(xdut.xperiphery.xrr14.zb)={vdd}
.nodeset v(xdut.rbl14)=0 v(xdut.xperiphery.xrr14.y)={vdd} v(xdut.xperiphery.xrr14.renb)={vdd} v(xdut.xperiphery.xrr14.dl)=0
.nodeset v(xdut.xperiphery.xrr15.z)=0 v(q15)={vdd} v(xdut.xperiphery.xrr15.w)=0 v(xdut.xperiphery.xrr15.zb)={vdd}
.nodeset v(xdut.rbl15)=0 v(xdut.xperiphery.xrr15.y)={vdd} v(xdut.xperiphery.xrr15.renb)={vdd} v(xdut.xperiphery.xrr15.dl)=0
.nodeset v(xdut.xarray.x0_0.q)=0 v(xdut.xarray.x0_1.q)=0 v(xdut.xarray.x0_2.q)=0 v(xdut.xarray.x0_3.q)=0
.nodeset v(xdut.xarray.x0_4.q)=0 v(xdut.xarray.x0_5.q)=0 v(xdut.xarray.x0_6.q)=0 v(xdut.xarray.x0_7.q)=0
.nodeset v(xdut.xarray.x0_8.q)=0 v(xdut.xarray.x0_9.q)=0 v(xdut.xarray.x0_10.q)=0 v(xdut.xarray.x0_11.q)=0
.nodeset v(xdut.xarray.x0_12.q)=0 v(xdut.xarray.x0_13.q)=0 v(xdut.xarray.x0_14.q)=0 v(xdut.xarray.x0_15.q)=0
.nodeset v(xdut.xarray.x1_15.sb)=0 v(xdut.xarray.x1_15.s)={vdd} v(xdut.xarray.x1_15.q)={vdd} v(xdut.xarray.x2_15.sb)=0
.nodeset v(xdut.xarray.x2_15.s)={vdd} v(xdut.xarray.x2_15.q)={vdd} v(xdut.xarray.x3_15.sb)=0 v(xdut.xarray.x3_15.s)={vdd}
.nodeset v(xdut.xarray.x3_15.q)={vdd} v(xdut.xarray.x4_15.sb)=0 v(xdut.xarray.x4_15.s)={vdd} v(xdut.xarray.x4_15.q)={vdd}
.nodeset v(xdut.xarray.x5_15.sb)=0 v(xdut.xarray.x5_15.s)={vdd} v(xdut.xarray.x5_15.q)={vdd} v(xdut.xarray.x6_15.sb)=0
.nodeset v(xdut.xarray.x6_15.s)={vdd} v(xdut.xarray.x6_15.q)={vdd} v(xdut.xarray.x7_15.sb)=0 v(xdut.xarray.x7_15.s)={vdd}
.nodeset v(xdut.xarray.x7_15.q)={vdd} v(xdut.xarray.x8_15.sb)=0 v(xdut.xarray.x8_15.s)={vdd} v(xdut.xarray.x8_15.q)={vdd}
.nodeset v(xdut.xarray.x9_15.sb)=0 v(xdut.xarray.x9_15.s)={vdd} v(xdut.xarray.x9_15.q)={vdd} v(xdut.xarray.x10_15.sb)=0
.nodeset v(xdut.xarray.x10_15.s)={vdd} v(xdut.xarray.x10_15.q)={vdd} v(xdut.xarray.x11_15.sb)=0 v(xdut.xarray.x11_15.s)={vdd}
.nodeset v(xdut.xarray.x11_15.q)={vdd} v(xdut.xarray.x12_15.sb)=0 v(xdut.xarray.x12_15.s)={vdd} v(xdut.xarray.x12_15.q)={vdd}
.nodeset v(xdut.xarray.x13_15.sb)=0 v(xdut.xarray.x13_15.s)={vdd} v(xdut.xarray.x13_15.q)={vdd} v(xdut.xarray.x14_15.sb)=0
.nodeset v(xdut.xarray.x14_15.s)={vdd} v(xdut.xarray.x14_15.q)={vdd} v(xdut.xarray.x15_0.q)=0 v(xdut.xarray.x15_1.q)=0
.nodeset v(xdut.xarray.x15_2.q)=0 v(xdut.xarray.x15_3.q)=0 v(xdut.xarray.x15_4.q)=0 v(xdut.xarray.x15_5.q)=0
.nodeset v(xdut.xarray.x15_6.q)=0 v(xdut.xarray.x15_7.q)=0 v(xdut.xarray.x15_8.q)=0 v(xdut.xarray.x15_9.q)=0
.nodeset v(xdut.xarray.x15_10.q)=0 v(xdut.xarray.x15_11.q)=0 v(xdut.xarray.x15_12.q)=0 v(xdut.xarray.x15_13.q)=0
.nodeset v(xdut.xarray.x15_14.q)=0 v(xdut.xarray.x15_15.q)=0 v(xload0.net1)=0 v(out0)={vdd}
.nodeset v(xload1.net1)=0 v(out1)={vdd} v(xload2.net1)=0 v(out2)={vdd}
.nodeset v(xload3.net1)=0 v(out3)={vdd} v(xload4.net1)=0 v(out4)={vdd}
.nodeset v(xload5.net1)=0 v(out5)={vdd} v(xload6.net1)=0 v(out6)={vdd}
.nodeset v(xload7.net1)=0 v(out7)={vdd} v(xload8.net1)=0 v(out8)={vdd}
.nodeset v(xload9.net1)=0 v(out9)={vdd} v(xload10.net1)=0 v(out10)={vdd}
.nodeset v(xload11.net1)=0 v(out11)={vdd} v(xload12.net1)=0 v(out12)={vdd}
.nodeset v(xload13.net1)=0 v(out13)={vdd} v(xload14.net1)=0 v(out14)={vdd}
.nodeset v(xload15.net1)=0 v(out15)={vdd}
