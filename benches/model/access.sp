havloop model bench, read access of the extracted array on transistors
* The access bench's circuit (benches/include/access_circuit.sp, with its preset
* and starting guesses) goes ahead of these lines: row 15 is read at 4 ns (1
* after 0) and row 0 at 24 ns (0 after 1).

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.tran 0.2n 28n

.meas tran edge1 when v(clk)='vdd/2' rise=1
.meas tran edge2 when v(clk)='vdd/2' rise=2
