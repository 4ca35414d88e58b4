* Anicol three-input NAND
.subckt anicol_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
xnc mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends anicol_nand3
