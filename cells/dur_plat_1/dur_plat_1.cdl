* dur_plat_1 pulse-clocked latch with a clocked feedback inverter, transparent while P is high
.param wn=0.74u wp=1.12u wni=0.50u wpi=0.75u wk=0.30u lk=0.13u wno=0.74u wpo=1.12u
.subckt dur_plat_1 D P Q VDD VSS
* clock
MNC PB P VSS VSS sg13_lv_nmos w=wni l=0.13u
MPC PB P VDD VDD sg13_lv_pmos w=wpi l=0.13u
* write
MNW1 n1 D VSS VSS sg13_lv_nmos w=wn l=0.13u
MNW2 sb P n1 VSS sg13_lv_nmos w=wn l=0.13u
MPW1 p1 D VDD VDD sg13_lv_pmos w=wp l=0.13u
MPW2 sb PB p1 VDD sg13_lv_pmos w=wp l=0.13u
* forward
MNF s sb VSS VSS sg13_lv_nmos w=wni l=0.13u
MPF s sb VDD VDD sg13_lv_pmos w=wpi l=0.13u
* keeper, enabled while P is low
MNK1 n2 s VSS VSS sg13_lv_nmos w=wk l=lk
MNK2 sb PB n2 VSS sg13_lv_nmos w=wk l=0.13u
MPK1 p2 s VDD VDD sg13_lv_pmos w=wk l=lk
MPK2 sb P p2 VDD sg13_lv_pmos w=wk l=0.13u
* output
MNO Q sb VSS VSS sg13_lv_nmos w=wno l=0.13u
MPO Q sb VDD VDD sg13_lv_pmos w=wpo l=0.13u
.ends
