* inv two-device inverter for the layout tests
.param wn=0.50u wp=0.80u
.subckt inv A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=wn l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=wp l=0.13u
.ends
