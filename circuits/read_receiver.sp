* Read receiver, skewed inverter into a static output latch

.subckt read_receiver RBL REN HOLD SLEEP Q VDD VSS

* RBL hold in sleep, against the leakage of 16 read gates
XMNH RBL SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* RBL hold between reads
* HOLD falls at the rising edge and rises only after the read wordline has
* fallen. A floating RBL settles where the leakage of ones and zeros balances
* and the bitline inverter then draws crowbar current. A keeper is not used
* because it would return the previous word when no row is selected.
XMNB RBL HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* bitline inverter, tripping below mid-rail for the slowly rising RBL
* The NMOS is twice the first cut: with 0.5 um the read of 1 from the far
* cell of the drawn array took 0.69 ns from RBL at half supply to Q at ss,
* over the receiver's 0.6 ns share of the read access. RBL only ever rises
* in a read, because it is held low between reads.
XMPS Y RBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNS Y RBL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* enable complement
XMPE RENB REN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNE RENB REN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch input gate, open during the high phase of a read
XMNI Z REN Y VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPI Z RENB Y VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* storage inverter and weak feedback
* long feedback channels, so the input gate wins while REN and RENB cross
XMPA ZB Z VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMNA ZB Z VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMPK W ZB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XMNK W ZB VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XMNF Z RENB W VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPF Z REN W VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* output inverter, drives Q
XMPO Q Z VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNO Q Z VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends read_receiver
