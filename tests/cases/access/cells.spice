* Ports of the access test cells, as an extracted netlist gives them
.subckt acc_pq P Q VDD VSS
.ends
.subckt acc_qp Q P VDD VSS
.ends
.subckt acc_obs A VDD VSS
.ends
.subckt acc_pin A B VDD VSS
.ends
.subckt acc_power A VDD VSS
.ends
.subckt acc_via A VDD VSS
.ends
.subckt acc_own A VDD
+ VSS
.ends
.subckt acc_space_ok A VDD VSS
.ends
.subckt acc_space_bad A VDD VSS
.ends
.subckt acc_touch A VDD VSS
.ends
.subckt acc_short A VDD VSS
.ends
.subckt acc_low A VDD VSS
.ends
.subckt acc_split A VDD VSS
.ends
