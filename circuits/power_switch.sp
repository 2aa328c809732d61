* Array power switch, VDD or VRET onto VDDA, break before make

.subckt power_switch SLEEP VDD VRET VDDA VSS

* sleep complement
XMPI SLEEPB SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNI SLEEPB SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* active gate, low only once the retention gate is high
XMPAA NA SLEEPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPAB NA GR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNAA NA SLEEPB NAS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNAB NAS GR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPA1 NAB NA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNA1 NAB NA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA2 GA NAB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XMNA2 GA NAB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* retention gate, low only once the active gate is high
XMPRA NR SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPRB NR GA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNRA NR SLEEP NRS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNRB NRS GA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPR1 NRB NR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNR1 NRB NR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPR2 GR NRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNR2 GR NRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* active switch, about 0.25 kOhm at ss, 1.08 V and -20 C
* It is twice as strong as the 0.5 kOhm droop budget asks because wake-up and the
* read droop both depend on it, while its leakage only flows from VDD into VDDA.
XMPA VDDA GA VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6

* retention switch, 4 mV drop at 400 nA of array leakage
* its n-well sits on VDD as every well of the macro does
XMPR VDDA GR VRET VDD sg13_lv_pmos w=1u l=0.13u ng=1

* VDDA decoupling, about 3.7 pF of PMOS gate
* PMOS rather than NMOS gates because NMOS oxide leaks about 4.5 times more from the
* retention rail (18 against 4 nA per 100 um2 at ff, 85 C and 0.75 V).
* Fingers of 2 um keep the channel fast enough for a read transient of 1 ns.
XMC1 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC2 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC3 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC4 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC5 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC6 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10
XMC7 VDDA VSS VDDA VDD sg13_lv_pmos w=20u l=2u ng=10

.ends power_switch
