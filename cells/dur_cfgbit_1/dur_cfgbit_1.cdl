* dur_cfgbit_1 three pulse latches on PA, PB and PC, a majority voter with a non-redundant mode, and a three-state readback
.param wn=0.74u wp=1.12u wni=0.50u wpi=0.75u wk=0.30u lk=0.13u wno=0.74u wpo=1.12u
.param wnv=0.52u wpv=0.60u wnq=0.52u wpq=0.80u wnr=0.52u wpr=0.60u
.param wne=0.30u wpe=0.80u wne2=0.30u wpe2=0.60u
.subckt dur_cfgbit_1 D PA PB PC NRM RE Q RB VDD VSS
* copy A
MAC a_pb PA VSS VSS sg13_lv_nmos w=wni l=0.13u
MAPC a_pb PA VDD VDD sg13_lv_pmos w=wpi l=0.13u
MAW1 a_n1 D VSS VSS sg13_lv_nmos w=wn l=0.13u
MAW2 a_sb PA a_n1 VSS sg13_lv_nmos w=wn l=0.13u
MAPW1 a_p1 D VDD VDD sg13_lv_pmos w=wp l=0.13u
MAPW2 a_sb a_pb a_p1 VDD sg13_lv_pmos w=wp l=0.13u
MAF a_s a_sb VSS VSS sg13_lv_nmos w=wni l=0.13u
MAPF a_s a_sb VDD VDD sg13_lv_pmos w=wpi l=0.13u
MAK1 a_n2 a_s VSS VSS sg13_lv_nmos w=wk l=lk
MAK2 a_sb a_pb a_n2 VSS sg13_lv_nmos w=wk l=0.13u
MAPK1 a_p2 a_s VDD VDD sg13_lv_pmos w=wk l=lk
MAPK2 a_sb PA a_p2 VDD sg13_lv_pmos w=wk l=0.13u
MAO qa a_sb VSS VSS sg13_lv_nmos w=wno l=0.13u
MAPO qa a_sb VDD VDD sg13_lv_pmos w=wpo l=0.13u
* copy B
MBC b_pb PB VSS VSS sg13_lv_nmos w=wni l=0.13u
MBPC b_pb PB VDD VDD sg13_lv_pmos w=wpi l=0.13u
MBW1 b_n1 D VSS VSS sg13_lv_nmos w=wn l=0.13u
MBW2 b_sb PB b_n1 VSS sg13_lv_nmos w=wn l=0.13u
MBPW1 b_p1 D VDD VDD sg13_lv_pmos w=wp l=0.13u
MBPW2 b_sb b_pb b_p1 VDD sg13_lv_pmos w=wp l=0.13u
MBF b_s b_sb VSS VSS sg13_lv_nmos w=wni l=0.13u
MBPF b_s b_sb VDD VDD sg13_lv_pmos w=wpi l=0.13u
MBK1 b_n2 b_s VSS VSS sg13_lv_nmos w=wk l=lk
MBK2 b_sb b_pb b_n2 VSS sg13_lv_nmos w=wk l=0.13u
MBPK1 b_p2 b_s VDD VDD sg13_lv_pmos w=wk l=lk
MBPK2 b_sb PB b_p2 VDD sg13_lv_pmos w=wk l=0.13u
MBO qb b_sb VSS VSS sg13_lv_nmos w=wno l=0.13u
MBPO qb b_sb VDD VDD sg13_lv_pmos w=wpo l=0.13u
* copy C
MCC c_pb PC VSS VSS sg13_lv_nmos w=wni l=0.13u
MCPC c_pb PC VDD VDD sg13_lv_pmos w=wpi l=0.13u
MCW1 c_n1 D VSS VSS sg13_lv_nmos w=wn l=0.13u
MCW2 c_sb PC c_n1 VSS sg13_lv_nmos w=wn l=0.13u
MCPW1 c_p1 D VDD VDD sg13_lv_pmos w=wp l=0.13u
MCPW2 c_sb c_pb c_p1 VDD sg13_lv_pmos w=wp l=0.13u
MCF c_s c_sb VSS VSS sg13_lv_nmos w=wni l=0.13u
MCPF c_s c_sb VDD VDD sg13_lv_pmos w=wpi l=0.13u
MCK1 c_n2 c_s VSS VSS sg13_lv_nmos w=wk l=lk
MCK2 c_sb c_pb c_n2 VSS sg13_lv_nmos w=wk l=0.13u
MCPK1 c_p2 c_s VDD VDD sg13_lv_pmos w=wk l=lk
MCPK2 c_sb PC c_p2 VDD sg13_lv_pmos w=wk l=0.13u
MCO qc c_sb VSS VSS sg13_lv_nmos w=wno l=0.13u
MCPO qc c_sb VDD VDD sg13_lv_pmos w=wpo l=0.13u
* NRM inverter, two fingers
MNI1 nrmn NRM VSS VSS sg13_lv_nmos w=wnv l=0.13u
MNI2 nrmn NRM VSS VSS sg13_lv_nmos w=wnv l=0.13u
MPI1 nrmn NRM VDD VDD sg13_lv_pmos w=wpv l=0.13u
MPI2 nrmn NRM VDD VDD sg13_lv_pmos w=wpv l=0.13u
* voter pull-down, qa over (qb | qc | NRM), beside qb, qc and NRMN in series
MNA y qa x VSS sg13_lv_nmos w=wnv l=0.13u
MNB x qb VSS VSS sg13_lv_nmos w=wnv l=0.13u
MNC x qc VSS VSS sg13_lv_nmos w=wnv l=0.13u
MNM x NRM VSS VSS sg13_lv_nmos w=wnv l=0.13u
MNB2 y qb y1 VSS sg13_lv_nmos w=wnv l=0.13u
MNC2 y1 qc y2 VSS sg13_lv_nmos w=wnv l=0.13u
MNM2 y2 nrmn VSS VSS sg13_lv_nmos w=wnv l=0.13u
* voter pull-up, the dual
MPA y qa u VDD sg13_lv_pmos w=wpv l=0.13u
MPB u qb VDD VDD sg13_lv_pmos w=wpv l=0.13u
MPC u qc VDD VDD sg13_lv_pmos w=wpv l=0.13u
MPM u nrmn VDD VDD sg13_lv_pmos w=wpv l=0.13u
MPB2 y qb z1 VDD sg13_lv_pmos w=wpv l=0.13u
MPC2 z1 qc z2 VDD sg13_lv_pmos w=wpv l=0.13u
MPM2 z2 NRM VDD VDD sg13_lv_pmos w=wpv l=0.13u
* output
MNQ Q y VSS VSS sg13_lv_nmos w=wnq l=0.13u
MPQ Q y VDD VDD sg13_lv_pmos w=wpq l=0.13u
* readback, RB drives the inverse of y while RE is high
* MNR2 takes RE through two inverters and MPR2 through one. RE itself on a
* stack gate would switch the stack before a slow RE edge reaches 50%, which
* gives a negative delay from RE.
MNE ren RE VSS VSS sg13_lv_nmos w=wne l=0.13u
MPE ren RE VDD VDD sg13_lv_pmos w=wpe l=0.13u
MNE2 reb ren VSS VSS sg13_lv_nmos w=wne2 l=0.13u
MPE2 reb ren VDD VDD sg13_lv_pmos w=wpe2 l=0.13u
MNR1 t y VSS VSS sg13_lv_nmos w=wnr l=0.13u
MNR2 RB reb t VSS sg13_lv_nmos w=wnr l=0.13u
MPR1 r y VDD VDD sg13_lv_pmos w=wpr l=0.13u
MPR2 RB ren r VDD sg13_lv_pmos w=wpr l=0.13u
.ends
