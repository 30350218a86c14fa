* acc_pq without its port Q, which its LEF has
.subckt acc_pq P VDD VSS
.ends
.subckt acc_qp Q P VDD VSS
.ends
