* Static NAND row decoder, two 2-to-4 predecoders

.subckt row_decoder_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends row_decoder_inv

.subckt row_decoder_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* series pull-down at twice the width
XMNA Y A N1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB N1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends row_decoder_nand2

.subckt row_decoder A0 A1 A2 A3 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 VDD VSS

* address complements, four inverters each because every complement runs
* across two predecoder rows of Metal3
XI0 A0 A0B VDD VSS row_decoder_inv
XI0_2 A0 A0B VDD VSS row_decoder_inv
XI0_3 A0 A0B VDD VSS row_decoder_inv
XI0_4 A0 A0B VDD VSS row_decoder_inv
XI1 A1 A1B VDD VSS row_decoder_inv
XI1_2 A1 A1B VDD VSS row_decoder_inv
XI1_3 A1 A1B VDD VSS row_decoder_inv
XI1_4 A1 A1B VDD VSS row_decoder_inv
XI2 A2 A2B VDD VSS row_decoder_inv
XI2_2 A2 A2B VDD VSS row_decoder_inv
XI2_3 A2 A2B VDD VSS row_decoder_inv
XI2_4 A2 A2B VDD VSS row_decoder_inv
XI3 A3 A3B VDD VSS row_decoder_inv
XI3_2 A3 A3B VDD VSS row_decoder_inv
XI3_3 A3 A3B VDD VSS row_decoder_inv
XI3_4 A3 A3B VDD VSS row_decoder_inv

* low predecoder, A1 A0
XNL0 A1B A0B NL0 VDD VSS row_decoder_nand2
XNL1 A1B A0 NL1 VDD VSS row_decoder_nand2
XNL2 A1 A0B NL2 VDD VSS row_decoder_nand2
XNL3 A1 A0 NL3 VDD VSS row_decoder_nand2
* Four inverters on each predecoded line, which runs about 100 um of Metal3
* across the 16 rows to its row gates.
XPL0 NL0 PL0 VDD VSS row_decoder_inv
XPL0_2 NL0 PL0 VDD VSS row_decoder_inv
XPL0_3 NL0 PL0 VDD VSS row_decoder_inv
XPL0_4 NL0 PL0 VDD VSS row_decoder_inv
XPL1 NL1 PL1 VDD VSS row_decoder_inv
XPL1_2 NL1 PL1 VDD VSS row_decoder_inv
XPL1_3 NL1 PL1 VDD VSS row_decoder_inv
XPL1_4 NL1 PL1 VDD VSS row_decoder_inv
XPL2 NL2 PL2 VDD VSS row_decoder_inv
XPL2_2 NL2 PL2 VDD VSS row_decoder_inv
XPL2_3 NL2 PL2 VDD VSS row_decoder_inv
XPL2_4 NL2 PL2 VDD VSS row_decoder_inv
XPL3 NL3 PL3 VDD VSS row_decoder_inv
XPL3_2 NL3 PL3 VDD VSS row_decoder_inv
XPL3_3 NL3 PL3 VDD VSS row_decoder_inv
XPL3_4 NL3 PL3 VDD VSS row_decoder_inv

* high predecoder, A3 A2
XNH0 A3B A2B NH0 VDD VSS row_decoder_nand2
XNH1 A3B A2 NH1 VDD VSS row_decoder_nand2
XNH2 A3 A2B NH2 VDD VSS row_decoder_nand2
XNH3 A3 A2 NH3 VDD VSS row_decoder_nand2
* four inverters on each line, as on the low lines
XPH0 NH0 PH0 VDD VSS row_decoder_inv
XPH0_2 NH0 PH0 VDD VSS row_decoder_inv
XPH0_3 NH0 PH0 VDD VSS row_decoder_inv
XPH0_4 NH0 PH0 VDD VSS row_decoder_inv
XPH1 NH1 PH1 VDD VSS row_decoder_inv
XPH1_2 NH1 PH1 VDD VSS row_decoder_inv
XPH1_3 NH1 PH1 VDD VSS row_decoder_inv
XPH1_4 NH1 PH1 VDD VSS row_decoder_inv
XPH2 NH2 PH2 VDD VSS row_decoder_inv
XPH2_2 NH2 PH2 VDD VSS row_decoder_inv
XPH2_3 NH2 PH2 VDD VSS row_decoder_inv
XPH2_4 NH2 PH2 VDD VSS row_decoder_inv
XPH3 NH3 PH3 VDD VSS row_decoder_inv
XPH3_2 NH3 PH3 VDD VSS row_decoder_inv
XPH3_3 NH3 PH3 VDD VSS row_decoder_inv
XPH3_4 NH3 PH3 VDD VSS row_decoder_inv

* row gates
XNR0 PH0 PL0 NR0 VDD VSS row_decoder_nand2
XNR1 PH0 PL1 NR1 VDD VSS row_decoder_nand2
XNR2 PH0 PL2 NR2 VDD VSS row_decoder_nand2
XNR3 PH0 PL3 NR3 VDD VSS row_decoder_nand2
XNR4 PH1 PL0 NR4 VDD VSS row_decoder_nand2
XNR5 PH1 PL1 NR5 VDD VSS row_decoder_nand2
XNR6 PH1 PL2 NR6 VDD VSS row_decoder_nand2
XNR7 PH1 PL3 NR7 VDD VSS row_decoder_nand2
XNR8 PH2 PL0 NR8 VDD VSS row_decoder_nand2
XNR9 PH2 PL1 NR9 VDD VSS row_decoder_nand2
XNR10 PH2 PL2 NR10 VDD VSS row_decoder_nand2
XNR11 PH2 PL3 NR11 VDD VSS row_decoder_nand2
XNR12 PH3 PL0 NR12 VDD VSS row_decoder_nand2
XNR13 PH3 PL1 NR13 VDD VSS row_decoder_nand2
XNR14 PH3 PL2 NR14 VDD VSS row_decoder_nand2
XNR15 PH3 PL3 NR15 VDD VSS row_decoder_nand2
XR0 NR0 ROW0 VDD VSS row_decoder_inv
XR1 NR1 ROW1 VDD VSS row_decoder_inv
XR2 NR2 ROW2 VDD VSS row_decoder_inv
XR3 NR3 ROW3 VDD VSS row_decoder_inv
XR4 NR4 ROW4 VDD VSS row_decoder_inv
XR5 NR5 ROW5 VDD VSS row_decoder_inv
XR6 NR6 ROW6 VDD VSS row_decoder_inv
XR7 NR7 ROW7 VDD VSS row_decoder_inv
XR8 NR8 ROW8 VDD VSS row_decoder_inv
XR9 NR9 ROW9 VDD VSS row_decoder_inv
XR10 NR10 ROW10 VDD VSS row_decoder_inv
XR11 NR11 ROW11 VDD VSS row_decoder_inv
XR12 NR12 ROW12 VDD VSS row_decoder_inv
XR13 NR13 ROW13 VDD VSS row_decoder_inv
XR14 NR14 ROW14 VDD VSS row_decoder_inv
XR15 NR15 ROW15 VDD VSS row_decoder_inv

.ends row_decoder
