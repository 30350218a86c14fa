* acc_pq with a port that its LEF does not have
.subckt acc_pq P Q R VDD VSS
.ends
.subckt acc_qp Q P VDD VSS
.ends
