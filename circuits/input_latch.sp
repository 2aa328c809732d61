* Static transmission-gate latch, transparent while CLK is low

.subckt input_latch D Q CLK CLKB VDD VSS

* input gate, open while CLK is low
XMNI X CLKB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI X CLK D VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* storage inverter
* Twice the first cut, for the 2.4 fF of drawn XB wiring that runs up to the
* output inverter: at 0.3/0.6 um the drawn latch was 30 % slower than its
* schematic at ss, and 17 % at this size.
XMPA XB X VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNA XB X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* weak feedback inverter, long channels so the input gate wins when it opens
XMPK Y XB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XMNK Y XB VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1

* feedback gate, closed while CLK is high
XMNF X CLK Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPF X CLKB Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* output inverter, drives the decoder or the write driver
XMPO Q XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNO Q XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends input_latch
