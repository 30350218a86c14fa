* only acc_pq, so acc_qp of the same LEF has no netlist
.subckt acc_pq P Q VDD VSS
.ends
