* run at tt, 1.2 V, 85 C
.param vdd=1.2
.param vret=0.75
.ic v(xcell.s)=0 v(xcell.sb)={vdd}
+ v(xlatch.z)={vdd}
.nodeset v(old)=0
.end
