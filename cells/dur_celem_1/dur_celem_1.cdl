* dur_celem_1 static Muller C-element with a narrow keeper
.param wn=0.74u wp=1.12u wk=0.15u lk=0.39u
.subckt dur_celem_1 A B X VDD VSS
* stacks
MN1 n1 A VSS VSS sg13_lv_nmos w=wn l=0.13u
MN2 state B n1 VSS sg13_lv_nmos w=wn l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=wp l=0.13u
MP2 state B p1 VDD sg13_lv_pmos w=wp l=0.13u
* keeper
MNK state X VSS VSS sg13_lv_nmos w=wk l=lk
MPK state X VDD VDD sg13_lv_pmos w=wk l=lk
* output
MNO X state VSS VSS sg13_lv_nmos w=wn l=0.13u
MPO X state VDD VDD sg13_lv_pmos w=wp l=0.13u
.ends
