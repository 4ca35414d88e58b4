* Anicol inverter
.subckt anicol_inv A Y VDD VSS wn=0.3u wp=0.6u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends anicol_inv
