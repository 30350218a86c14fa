* dur_pgen_2 pulse generator, P pulses high on each rising edge of CK
.param wc=0.30u ld=1.30u wna=0.50u wpa=0.56u wno=0.74u wpo=1.12u
.subckt dur_pgen_2 CK P VDD VSS
* delay chain
MN1 d1 CK VSS VSS sg13_lv_nmos w=wc l=0.13u
MP1 d1 CK VDD VDD sg13_lv_pmos w=wc l=0.13u
MN2 d2 d1 VSS VSS sg13_lv_nmos w=wc l=ld
MP2 d2 d1 VDD VDD sg13_lv_pmos w=wc l=ld
MN3 d3 d2 VSS VSS sg13_lv_nmos w=wc l=0.13u
MP3 d3 d2 VDD VDD sg13_lv_pmos w=wc l=0.13u
* nand of CK and the delayed, inverted CK
MNA x d3 VSS VSS sg13_lv_nmos w=wna l=0.13u
MNB pb CK x VSS sg13_lv_nmos w=wna l=0.13u
MPA pb d3 VDD VDD sg13_lv_pmos w=wpa l=0.13u
MPB pb CK VDD VDD sg13_lv_pmos w=wpa l=0.13u
* output, two fingers
MNO1 P pb VSS VSS sg13_lv_nmos w=wno l=0.13u
MNO2 P pb VSS VSS sg13_lv_nmos w=wno l=0.13u
MPO1 P pb VDD VDD sg13_lv_pmos w=wpo l=0.13u
MPO2 P pb VDD VDD sg13_lv_pmos w=wpo l=0.13u
.ends
