* dur_maj3_1 with MN1 at 0.748u, just past the 1% width tolerance of the kit setup
* dur_maj3_1 three-input majority, mirror stage and output inverter
.param wn=0.74u wp=1.12u nf=1
.subckt dur_maj3_1 A B C X VDD VSS
* pull-down
MN1 n1 A VSS VSS sg13_lv_nmos w=0.748u l=0.13u
MN2 Y B n1 VSS sg13_lv_nmos w=wn l=0.13u
MN3 Y C n2 VSS sg13_lv_nmos w=wn l=0.13u
MN4 n2 B VSS VSS sg13_lv_nmos w=wn l=0.13u
MN5 n2 A VSS VSS sg13_lv_nmos w=wn l=0.13u
* pull-up
MP1 p1 A VDD VDD sg13_lv_pmos w=wp l=0.13u
MP2 Y B p1 VDD sg13_lv_pmos w=wp l=0.13u
MP3 Y C p2 VDD sg13_lv_pmos w=wp l=0.13u
MP4 p2 B VDD VDD sg13_lv_pmos w=wp l=0.13u
MP5 p2 A VDD VDD sg13_lv_pmos w=wp l=0.13u
* output, nf fingers of the row widths
MNO X Y VSS VSS sg13_lv_nmos w=wn l=0.13u m=nf
MPO X Y VDD VDD sg13_lv_pmos w=wp l=0.13u m=nf
.ends
