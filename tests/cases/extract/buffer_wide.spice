* buffer, extracted by Magic
.subckt buffer A X VDD VSS
X0 mid A VSS VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=0.296p ps=2.28u w=0.74u l=0.13u pre_layout=0
X1 mid A VDD VDD sg13_lv_pmos ad=0.2464p pd=1.56u as=0.448p ps=3.04u w=1.2u l=0.13u pre_layout=0
X2 X mid VSS VSS sg13_lv_nmos ad=0.1258p pd=1.08u as=0.2072p ps=1.66u w=0.74u l=0.13u pre_layout=0
X3 VSS mid X VSS sg13_lv_nmos ad=0.2072p pd=1.66u as=0.1258p ps=1.08u w=0.74u l=0.13u pre_layout=0
X4 X mid VDD VDD sg13_lv_pmos ad=0.1904p pd=1.46u as=0.3136p ps=2.24u w=1.12u l=0.13u pre_layout=0
X5 VDD mid X VDD sg13_lv_pmos ad=0.3136p pd=2.24u as=0.1904p ps=1.46u w=1.12u l=0.13u pre_layout=0
Cw0 A mid 1.25e-17
Cw1 A VDD 1.034e-16
Cw2 A VSS 2.107e-16
Cw3 A X 3.2e-16
Cw4 VDD VSS 1.75e-16
Cw5 VDD X 1.5e-16
Cw6 VDD mid 7.31e-17
Cw7 VSS X 4.1e-16
Cw8 VSS mid 3.352e-16
Cw9 X mid 2.5e-17
.ends buffer
