* havloop row decoder bench, every address in turn

* supplies
VDD vdd 0 {vdd}

* Address steps every 2 ns from 1 ns: 15, then 0 to 15 counting up, then
* back to 0 at 33 ns, so the first and last steps change all four bits.
VA0 a0_in 0 PWL(0n {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd} 33n {vdd} 33.05n 0)
VA1 a1_in 0 PWL(0n {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 21n 0 21.05n {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0)
VA2 a2_in 0 PWL(0n {vdd} 1n {vdd} 1.05n 0 9n 0 9.05n {vdd} 17n {vdd} 17.05n 0 25n 0 25.05n {vdd} 33n {vdd} 33.05n 0)
VA3 a3_in 0 PWL(0n {vdd} 1n {vdd} 1.05n 0 17n 0 17.05n {vdd} 33n {vdd} 33.05n 0)
XBA0 a0 a0_in vdd 0 sg13g2_buf_1
XBA1 a1 a1_in vdd 0 sg13g2_buf_1
XBA2 a2 a2_in vdd 0 sg13g2_buf_1
XBA3 a3 a3_in vdd 0 sg13g2_buf_1

* decoder under test
XDUT a0 a1 a2 a3 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13
+ row14 row15 vdd 0 row_decoder

* each ROW loaded by the gates of a wordline driver's two NAND2s
XLP0A vdd row0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP0B vdd row0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN0A 0 row0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN0B 0 row0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP1A vdd row1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP1B vdd row1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN1A 0 row1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN1B 0 row1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP2A vdd row2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP2B vdd row2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN2A 0 row2 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN2B 0 row2 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP3A vdd row3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP3B vdd row3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN3A 0 row3 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN3B 0 row3 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP4A vdd row4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP4B vdd row4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN4A 0 row4 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN4B 0 row4 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP5A vdd row5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP5B vdd row5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN5A 0 row5 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN5B 0 row5 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP6A vdd row6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP6B vdd row6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN6A 0 row6 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN6B 0 row6 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP7A vdd row7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP7B vdd row7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN7A 0 row7 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN7B 0 row7 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP8A vdd row8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP8B vdd row8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN8A 0 row8 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN8B 0 row8 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP9A vdd row9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP9B vdd row9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN9A 0 row9 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN9B 0 row9 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP10A vdd row10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP10B vdd row10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN10A 0 row10 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN10B 0 row10 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP11A vdd row11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP11B vdd row11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN11A 0 row11 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN11B 0 row11 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP12A vdd row12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP12B vdd row12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN12A 0 row12 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN12B 0 row12 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP13A vdd row13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP13B vdd row13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN13A 0 row13 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN13B 0 row13 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP14A vdd row14 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP14B vdd row14 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN14A 0 row14 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN14B 0 row14 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLP15A vdd row15 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLP15B vdd row15 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XLN15A 0 row15 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XLN15B 0 row15 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1

.tran 10p 35n
.save v(a0) v(a1) v(a2) v(a3) v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7)
+ v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15)

* rows in the wrong state 0.1 ns before each step ends: the addressed row
* low, or any other row high
.meas tran wrong0 find par('(v(row0) < vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=2.9n
.meas tran wrong1 find par('(v(row0) > vdd/2) + (v(row1) < vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=4.9n
.meas tran wrong2 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) < vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=6.9n
.meas tran wrong3 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) < vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=8.9n
.meas tran wrong4 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) < vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=10.9n
.meas tran wrong5 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) < vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=12.9n
.meas tran wrong6 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) < vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=14.9n
.meas tran wrong7 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) < vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=16.9n
.meas tran wrong8 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) < vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=18.9n
.meas tran wrong9 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) < vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=20.9n
.meas tran wrong10 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) < vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=22.9n
.meas tran wrong11 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) < vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=24.9n
.meas tran wrong12 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) < vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=26.9n
.meas tran wrong13 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) < vdd/2) + (v(row14) > vdd/2) + (v(row15) > vdd/2)') at=28.9n
.meas tran wrong14 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) < vdd/2) + (v(row15) > vdd/2)') at=30.9n
.meas tran wrong15 find par('(v(row0) > vdd/2) + (v(row1) > vdd/2) + (v(row2) > vdd/2) + (v(row3) > vdd/2) + (v(row4) > vdd/2) + (v(row5) > vdd/2) + (v(row6) > vdd/2) + (v(row7) > vdd/2) + (v(row8) > vdd/2) + (v(row9) > vdd/2) + (v(row10) > vdd/2) + (v(row11) > vdd/2) + (v(row12) > vdd/2) + (v(row13) > vdd/2) + (v(row14) > vdd/2) + (v(row15) < vdd/2)') at=32.9n
.meas tran rows_wrong param='wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7 + wrong8 + wrong9 + wrong10 + wrong11 + wrong12 + wrong13 + wrong14 + wrong15'

* A0 changes on every step: from its edge to the new row rising and the old
* row falling, each at half supply
.meas tran rise0 trig v(a0) val='vdd/2' td=0.5n cross=1 targ v(row0) val='vdd/2' td=0.5n rise=1
.meas tran fall0 trig v(a0) val='vdd/2' td=0.5n cross=1 targ v(row15) val='vdd/2' td=0.5n fall=1
.meas tran rise1 trig v(a0) val='vdd/2' td=2.5n cross=1 targ v(row1) val='vdd/2' td=2.5n rise=1
.meas tran fall1 trig v(a0) val='vdd/2' td=2.5n cross=1 targ v(row0) val='vdd/2' td=2.5n fall=1
.meas tran rise2 trig v(a0) val='vdd/2' td=4.5n cross=1 targ v(row2) val='vdd/2' td=4.5n rise=1
.meas tran fall2 trig v(a0) val='vdd/2' td=4.5n cross=1 targ v(row1) val='vdd/2' td=4.5n fall=1
.meas tran rise3 trig v(a0) val='vdd/2' td=6.5n cross=1 targ v(row3) val='vdd/2' td=6.5n rise=1
.meas tran fall3 trig v(a0) val='vdd/2' td=6.5n cross=1 targ v(row2) val='vdd/2' td=6.5n fall=1
.meas tran rise4 trig v(a0) val='vdd/2' td=8.5n cross=1 targ v(row4) val='vdd/2' td=8.5n rise=1
.meas tran fall4 trig v(a0) val='vdd/2' td=8.5n cross=1 targ v(row3) val='vdd/2' td=8.5n fall=1
.meas tran rise5 trig v(a0) val='vdd/2' td=10.5n cross=1 targ v(row5) val='vdd/2' td=10.5n rise=1
.meas tran fall5 trig v(a0) val='vdd/2' td=10.5n cross=1 targ v(row4) val='vdd/2' td=10.5n fall=1
.meas tran rise6 trig v(a0) val='vdd/2' td=12.5n cross=1 targ v(row6) val='vdd/2' td=12.5n rise=1
.meas tran fall6 trig v(a0) val='vdd/2' td=12.5n cross=1 targ v(row5) val='vdd/2' td=12.5n fall=1
.meas tran rise7 trig v(a0) val='vdd/2' td=14.5n cross=1 targ v(row7) val='vdd/2' td=14.5n rise=1
.meas tran fall7 trig v(a0) val='vdd/2' td=14.5n cross=1 targ v(row6) val='vdd/2' td=14.5n fall=1
.meas tran rise8 trig v(a0) val='vdd/2' td=16.5n cross=1 targ v(row8) val='vdd/2' td=16.5n rise=1
.meas tran fall8 trig v(a0) val='vdd/2' td=16.5n cross=1 targ v(row7) val='vdd/2' td=16.5n fall=1
.meas tran rise9 trig v(a0) val='vdd/2' td=18.5n cross=1 targ v(row9) val='vdd/2' td=18.5n rise=1
.meas tran fall9 trig v(a0) val='vdd/2' td=18.5n cross=1 targ v(row8) val='vdd/2' td=18.5n fall=1
.meas tran rise10 trig v(a0) val='vdd/2' td=20.5n cross=1 targ v(row10) val='vdd/2' td=20.5n rise=1
.meas tran fall10 trig v(a0) val='vdd/2' td=20.5n cross=1 targ v(row9) val='vdd/2' td=20.5n fall=1
.meas tran rise11 trig v(a0) val='vdd/2' td=22.5n cross=1 targ v(row11) val='vdd/2' td=22.5n rise=1
.meas tran fall11 trig v(a0) val='vdd/2' td=22.5n cross=1 targ v(row10) val='vdd/2' td=22.5n fall=1
.meas tran rise12 trig v(a0) val='vdd/2' td=24.5n cross=1 targ v(row12) val='vdd/2' td=24.5n rise=1
.meas tran fall12 trig v(a0) val='vdd/2' td=24.5n cross=1 targ v(row11) val='vdd/2' td=24.5n fall=1
.meas tran rise13 trig v(a0) val='vdd/2' td=26.5n cross=1 targ v(row13) val='vdd/2' td=26.5n rise=1
.meas tran fall13 trig v(a0) val='vdd/2' td=26.5n cross=1 targ v(row12) val='vdd/2' td=26.5n fall=1
.meas tran rise14 trig v(a0) val='vdd/2' td=28.5n cross=1 targ v(row14) val='vdd/2' td=28.5n rise=1
.meas tran fall14 trig v(a0) val='vdd/2' td=28.5n cross=1 targ v(row13) val='vdd/2' td=28.5n fall=1
.meas tran rise15 trig v(a0) val='vdd/2' td=30.5n cross=1 targ v(row15) val='vdd/2' td=30.5n rise=1
.meas tran fall15 trig v(a0) val='vdd/2' td=30.5n cross=1 targ v(row14) val='vdd/2' td=30.5n fall=1
.meas tran rise16 trig v(a0) val='vdd/2' td=32.5n cross=1 targ v(row0) val='vdd/2' td=32.5n rise=1
.meas tran fall16 trig v(a0) val='vdd/2' td=32.5n cross=1 targ v(row15) val='vdd/2' td=32.5n fall=1
.meas tran step0 param='max(rise0, fall0)'
.meas tran step1 param='max(rise1, fall1)'
.meas tran step2 param='max(rise2, fall2)'
.meas tran step3 param='max(rise3, fall3)'
.meas tran step4 param='max(rise4, fall4)'
.meas tran step5 param='max(rise5, fall5)'
.meas tran step6 param='max(rise6, fall6)'
.meas tran step7 param='max(rise7, fall7)'
.meas tran step8 param='max(rise8, fall8)'
.meas tran step9 param='max(rise9, fall9)'
.meas tran step10 param='max(rise10, fall10)'
.meas tran step11 param='max(rise11, fall11)'
.meas tran step12 param='max(rise12, fall12)'
.meas tran step13 param='max(rise13, fall13)'
.meas tran step14 param='max(rise14, fall14)'
.meas tran step15 param='max(rise15, fall15)'
.meas tran step16 param='max(rise16, fall16)'
.meas tran select_time param='max(max(max(max(max(step0, step1), max(step2, step3)), max(max(step4, step5), max(step6, step7))), max(max(max(step8, step9), max(step10, step11)), max(max(step12, step13), max(step14, step15)))), step16)'
.meas tran select_ns param='select_time * 1e9'

.end
