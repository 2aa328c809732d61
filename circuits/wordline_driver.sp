* Wordline driver, both polarities of the read and write wordlines

.subckt wordline_driver ROW REN WEN SLEEP RWL RWLB WWL WWLB VDD VSS

* read select
XMPRA NRD ROW VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPRB NRD REN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNRA NRD ROW NRS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNRB NRS REN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* RWL takes one inversion and RWLB two, so an always-on transmission gate
* stands in for the extra inverter ahead of RWL. Widened from 0.6 um for the
* drawn array's wordline load, so both edges at the extracted row stay within
* 5 ps of each other at every corner (16 ps at 0.6 um, ss).
XMNRT NRT VDD NRD VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPRT NRT VSS NRD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPR1 RWL NRT VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNR1 RWL NRT VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* Skewed high, so RWLB falls early enough on opening and rises late
* enough on closing to match RWL.
XMPR2 RD NRD VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMNR2 RD NRD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPR3 RWLB RD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNR3 RWLB RD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* write select
XMPWA NWR ROW VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPWB NWR WEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMNWA NWR ROW NWS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNWB NWS WEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* write pair, built like the read pair
* pass gate widened like the read one (29 ps between the edges at 0.6 um, ss)
XMNWT NWT VDD NWR VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPWT NWT VSS NWR VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPW1 WWL NWT VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNW1 WWL NWT VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPW2 WD NWR VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMNW2 WD NWR VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMPW3 WWLB WD VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNW3 WWLB WD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* sleep clamps on the write pair
XMPS SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNS SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC WWL SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPC WWLB SLEEPB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

.ends wordline_driver
