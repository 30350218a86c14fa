.param wn=0.74u wp=1.12u nf=2
.subckt nand2 A B Y VDD VSS
*.alt order=ab
MN0 Y A n1 VSS sg13_lv_nmos w=wn l=0.13u ng=nf
.ends nand2
