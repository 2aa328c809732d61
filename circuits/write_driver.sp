* Write bitline driver, forced low in sleep

.subckt write_driver DL SLEEP WBL VDD VSS

* sleep complement
XMPS SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNS SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* data gated by sleep
XMPA WN DL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB WN SLEEPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA WN DL NS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB NS SLEEPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* bitline inverter, 16 write gates and the wire
XMPO WBL WN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNO WBL WN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

.ends write_driver
