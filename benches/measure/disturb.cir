* Read disturb, trip-point followers

* supplies of this corner
.csparam vsup={vdd}
.csparam vretention={vret}

* Tie each cell's S to a copy of its SB through 1 mOhm, so that the DC runs
* before the transient settle S = SB at the trip point of inverter 1. The
* measurement sets the resistors to 1e15 Ohm before the transient.
ETA0 eta0 0 xa0.sb 0 1
RTA0 eta0 xa0.s 1m
ETA1 eta1 0 xa1.sb 0 1
RTA1 eta1 xa1.s 1m
ETA2 eta2 0 xa2.sb 0 1
RTA2 eta2 xa2.s 1m
ETA3 eta3 0 xa3.sb 0 1
RTA3 eta3 xa3.s 1m
ETA4 eta4 0 xa4.sb 0 1
RTA4 eta4 xa4.s 1m
ETA5 eta5 0 xa5.sb 0 1
RTA5 eta5 xa5.s 1m
ETA6 eta6 0 xa6.sb 0 1
RTA6 eta6 xa6.s 1m
ETA7 eta7 0 xa7.sb 0 1
RTA7 eta7 xa7.s 1m
ETA8 eta8 0 xa8.sb 0 1
RTA8 eta8 xa8.s 1m
ETA9 eta9 0 xa9.sb 0 1
RTA9 eta9 xa9.s 1m
ETA10 eta10 0 xa10.sb 0 1
RTA10 eta10 xa10.s 1m
ETA11 eta11 0 xa11.sb 0 1
RTA11 eta11 xa11.s 1m
ETA12 eta12 0 xa12.sb 0 1
RTA12 eta12 xa12.s 1m
ETA13 eta13 0 xa13.sb 0 1
RTA13 eta13 xa13.s 1m
ETA14 eta14 0 xa14.sb 0 1
RTA14 eta14 xa14.s 1m
ETA15 eta15 0 xa15.sb 0 1
RTA15 eta15 xa15.s 1m
ETC0 etc0 0 xc0.sb 0 1
RTC0 etc0 xc0.s 1m
ETC1 etc1 0 xc1.sb 0 1
RTC1 etc1 xc1.s 1m
ETC2 etc2 0 xc2.sb 0 1
RTC2 etc2 xc2.s 1m
ETC3 etc3 0 xc3.sb 0 1
RTC3 etc3 xc3.s 1m
ETC4 etc4 0 xc4.sb 0 1
RTC4 etc4 xc4.s 1m
ETC5 etc5 0 xc5.sb 0 1
RTC5 etc5 xc5.s 1m
ETC6 etc6 0 xc6.sb 0 1
RTC6 etc6 xc6.s 1m
ETC7 etc7 0 xc7.sb 0 1
RTC7 etc7 xc7.s 1m
ETC8 etc8 0 xc8.sb 0 1
RTC8 etc8 xc8.s 1m
ETC9 etc9 0 xc9.sb 0 1
RTC9 etc9 xc9.s 1m
ETC10 etc10 0 xc10.sb 0 1
RTC10 etc10 xc10.s 1m
ETC11 etc11 0 xc11.sb 0 1
RTC11 etc11 xc11.s 1m
ETC12 etc12 0 xc12.sb 0 1
RTC12 etc12 xc12.s 1m
ETC13 etc13 0 xc13.sb 0 1
RTC13 etc13 xc13.s 1m
ETC14 etc14 0 xc14.sb 0 1
RTC14 etc14 xc14.s 1m
ETC15 etc15 0 xc15.sb 0 1
RTC15 etc15 xc15.s 1m
ETS1 ets1 0 xs1.sb 0 1
RTS1 ets1 xs1.s 1m
