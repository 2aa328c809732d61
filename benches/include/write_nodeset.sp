* Starting guesses for the operating point of the write deck
* Typed out by benches/make_nodesets.py from the operating point of its run at
* tt, 1.2 V, 27 C; type it out again after a change to the circuit.
* A guess only seeds the first Newton iterations of the operating point; the
* deck's .ic lines still fix its stored data.
.nodeset v(vdd)={vdd} v(clk_src)=0 v(xbclk.net1)={vdd} v(clk)=0
.nodeset v(clkn)={vdd} v(rst_src)=0 v(xbrst.net1)={vdd} v(rstb)=0
.nodeset v(d_in)=0 v(xfd.net12)=0 v(xfd.net2)={vdd} v(xfd.net5)=0
.nodeset v(xfd.clkneg)=0 v(xfd.net11)={0.039*vdd} v(dl)={vdd} v(xfd.db)={vdd}
.nodeset v(xfd.net10)={0.039*vdd} v(xfd.net6)={vdd} v(xfd.clkpos)={vdd} v(xfd.net9)={0.889*vdd}
.nodeset v(xfd.net4)=0 v(xfd.net8)={0.037*vdd} v(dl_n)=0 v(xfd.net1)={vdd}
.nodeset v(xfd.net3)={0.964*vdd} v(xfd.net7)={vdd} v(xtrow.net3)=0 v(xtrow.net2)={vdd}
.nodeset v(xtrow.net1)={0.053*vdd} v(row)={vdd} v(xtlo.net3)=0 v(xtlo.net2)={vdd}
.nodeset v(low)=0 v(xtlo.net1)={vdd} v(wbl)={vdd} v(xwd.wn)=0
.nodeset v(xwd.sleepb)={vdd} v(xwd.ns)=0 v(xwd.rbl)=0 v(xwl.nwr)={vdd}
.nodeset v(xwl.wd)=0 v(wwlb)={vdd} v(xwl.nrt)={vdd} v(xwl.nrd)={vdd}
.nodeset v(xwl.nwt)={vdd} v(xwl.sleepb)={vdd} v(xwl.rd)=0 v(rwl)=0
.nodeset v(wwl)=0 v(xwl.nrs)={0.859*vdd} v(rwlb)={vdd} v(xwl.nws)={0.859*vdd}
.nodeset v(xtwwl.net3)=0 v(xtwwl.net2)={vdd} v(wwl_off)=0 v(xtwwl.net1)={vdd}
.nodeset v(xtwwlb.net3)=0 v(xtwwlb.net2)={vdd} v(xtwwlb.net1)={0.053*vdd} v(wwlb_off)={vdd}
.nodeset v(xtrwl.net3)=0 v(xtrwl.net2)={vdd} v(rwl_off)=0 v(xtrwl.net1)={vdd}
.nodeset v(xtrwlb.net3)=0 v(xtrwlb.net2)={vdd} v(xtrwlb.net1)={0.053*vdd} v(rwlb_off)={vdd}
.nodeset v(xcell0.q)=0 v(rbl)=0 v(xcell1.q)=0 v(xcell2.q)=0
.nodeset v(xcell3.q)=0 v(xcell4.q)=0 v(xcell5.q)=0 v(xcell6.q)=0
.nodeset v(xcell7.q)=0 v(xcell8.q)=0 v(xcell9.q)=0 v(xcell10.q)=0
.nodeset v(xcell11.q)=0 v(xcell12.q)=0 v(xcell13.q)=0 v(xcell14.q)=0
.nodeset v(xcell15.q)=0
