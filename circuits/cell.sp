* havloop bit cell, ten transistors with feedback-loop isolation

.subckt cell WBL RBL WWL WWLB RWL RWLB VDDA VNW VSS

* Every device is at minimum length because every one of them leaks in sleep,
* and a longer channel has a lower threshold in SG13G2.

* inverter 1, storage node to its complement
* NMOS at twice the minimum width for matching. The PMOS, which is off and
* leaks from VDDA whenever a 1 is stored, stays at minimum width: at 0.3 um
* the cell drew 1.58 nA with VDD at 1.08 V (n-well back bias only 0.33 V).
XMP1 SB S VDDA VNW sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN1 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* inverter 2, drives the read gate
* pull-up at 1.0 um: at 0.7 um a read of 1 into a low RBL left Q only 166 mV
* above the trip point in the worst of 40 samples at fs, against the 200 mV
* that the rule asks
XMP2 Q SB VDDA VNW sg13_lv_pmos w=1.0u l=0.13u ng=1
* pull-down at least the read PMOS, for the read of 0 into a high RBL;
* at 0.3 um the worst sample at sf fell to 191 mV, so it stays at 0.4 um
XMN2 Q SB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* feedback gate, closes the loop except during a write
XMNF S WWLB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPF S WWL Q VNW sg13_lv_pmos w=0.15u l=0.13u ng=1

* write gate, only the gate of inverter 1 to charge
* NMOS at 0.2 um, where its leakage is least: at ff, 85 C and 0.75 V a
* 0.15 um NMOS leaks 0.40 nA and a 0.2 um one 0.32 nA (narrow-width effect)
XMNW S WWL WBL VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMPW S WWLB WBL VNW sg13_lv_pmos w=0.15u l=0.13u ng=1

* read gate, NMOS at 0.2 um for the same leakage reason as the write gate;
* it pulls Q no harder than a 0.15 um one (rule margin within 3 mV)
XMNR RBL RWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMPR RBL RWLB Q VNW sg13_lv_pmos w=0.15u l=0.13u ng=1

.ends cell
