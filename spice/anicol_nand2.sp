* Anicol two-input NAND
.subckt anicol_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends anicol_nand2
