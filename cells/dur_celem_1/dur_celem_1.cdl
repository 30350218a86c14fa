* dur_celem_1 static Muller C-element, keeper gated by the inputs
.param wn=0.74u wp=1.12u wkn=0.15u wkp=0.15u
.subckt dur_celem_1 A B X VDD VSS
* stacks
MN1 n1 A VSS VSS sg13_lv_nmos w=wn l=0.13u
MN2 state B n1 VSS sg13_lv_nmos w=wn l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=wp l=0.13u
MP2 state B p1 VDD sg13_lv_pmos w=wp l=0.13u
* keeper
* Each half conducts only while X and at least one input agree, so it is off
* by the time the other stack switches state.
MNK state X n2 VSS sg13_lv_nmos w=wkn l=0.13u
MNKA n2 A VSS VSS sg13_lv_nmos w=wkn l=0.13u
MNKB n2 B VSS VSS sg13_lv_nmos w=wkn l=0.13u
MPK state X p2 VDD sg13_lv_pmos w=wkp l=0.13u
MPKA p2 A VDD VDD sg13_lv_pmos w=wkp l=0.13u
MPKB p2 B VDD VDD sg13_lv_pmos w=wkp l=0.13u
* output
MNO X state VSS VSS sg13_lv_nmos w=wn l=0.13u
MPO X state VDD VDD sg13_lv_pmos w=wp l=0.13u
.ends
