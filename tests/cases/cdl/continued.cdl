.PARAM wn = 0.74u
+ wp=1.12u
* fingers
+ nf=2
.subckt inv A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=nf
MN0 Y A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=nf
.ends inv
