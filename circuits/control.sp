* Clock buffers, wordline enables and the delayed data-latch clock

.subckt control CLK WEL SLEEPL CLKI CLKB CLKD CLKDB REN WEN VDD VSS

* clock buffers for the address latches and the enables
XMPB0 CLKB CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNB0 CLKB CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPB1 CLKI CLKB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XMNB1 CLKI CLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* replica of the write wordline path: select gate, driver and the wordline load
XMPRA RN CLKI VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPRB RN VDD VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNRA RN CLKI RNS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNRB RNS VDD VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* pass gate at the wordline driver's 0.8 um, which it copies
XMNRT RNT VDD RN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPRT RNT VSS RN VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPR1 RW RNT VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNR1 RW RNT VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* RW is drawn as a wordline of the array's length (Metal2, 0.2 um by 62 um),
* so its wire capacitance comes from the extraction. It carries one row's gate
* loads: the write NMOS and the feedback PMOS of each of 16 cells.
XMCN0 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN1 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN2 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN3 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN4 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN5 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN6 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN7 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN8 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN9 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN10 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN11 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN12 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN13 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN14 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCN15 VSS RW VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMCP0 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP1 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP2 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP3 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP4 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP5 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP6 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP7 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP8 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP9 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP10 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP11 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP12 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP13 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP14 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMCP15 VDD RW VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* margin stages, so the latches open well after the far write wordline has fallen
XMPR2 RM RW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNR2 RM RW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* Two slow stages delay only the fall of CLKR, so CLKDB, which also holds
* every RBL low, rises after the far read wordline has closed. Without them
* the RBL hold turned on 80 to 180 ps before RWL had fallen to 10 % (ff at
* 85 C, ss at -20 C). The replica has no stage for the read enable, which
* the read wordline has. Long channels set the delay and leak only from VDD.
XMPR8 RMA RM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNR8 RMA RM VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XMPR9 RMB RMA VDD VDD sg13_lv_pmos w=0.15u l=0.8u ng=1
XMNR9 RMB RMA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPR3 CLKR RMB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNR3 CLKR RMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* CLKD = CLK or CLKR, so it rises with CLK and falls with the replica
* The NOR takes the pin itself and a strong pull-down, so the data latches
* close within two stages of the edge, as the address latches do. A flip-flop
* that launches the next word on the same edge must not reach them.
XMPO1 ON1 CLK VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=4
XMPO2 CLKDB CLKR ON1 VDD sg13_lv_pmos w=4.0u l=0.13u ng=4
XMNO1 CLKDB CLK VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMNO2 CLKDB CLKR VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPD CLKD CLKDB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=4
XMND CLKD CLKDB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2

* latched mode complements
XMPW WELB WEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNW WELB WEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPS SLEEPLB SLEEPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNS SLEEPLB SLEEPL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* read enable, CLK and not WE and not SLEEP
XMPR4 RENN CLKI VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPR5 RENN WELB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPR6 RENN SLEEPLB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNR4 RENN CLKI RE1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNR5 RE1 WELB RE2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNR6 RE2 SLEEPLB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPR7 REN RENN VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=4
XMNR7 REN RENN VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2

* write enable, CLK and WE and not SLEEP
XMPW4 WENN CLKI VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPW5 WENN WEL VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPW6 WENN SLEEPLB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNW4 WENN CLKI WE1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNW5 WE1 WEL WE2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMNW6 WE2 SLEEPLB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPW7 WEN WENN VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XMNW7 WEN WENN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends control
