* Anicol two-input NOR
.subckt anicol_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends anicol_nor2
