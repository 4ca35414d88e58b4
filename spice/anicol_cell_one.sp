* Anicol replica cell holding 1
* The BLB-side node is tied to VDD rather than bitb to VSS, so a read still flows through
* the access device and the pull-down in series, as in a real stored 1.

.subckt anicol_cell_one BL BLB WL VDD VSS

* pull-ups, weak enough for the write driver to win through the access device
xpu_b bitb VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.035p ps=0.9u pd=0.75u
xpu_t VDD bitb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.035p ps=0.9u pd=0.75u

* pull-downs, 1.5 times the access device for read stability
xpd_b bitb VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.054p ad=0.060p ps=0.96u pd=1.0u
xpd_t VDD bitb VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.054p ad=0.060p ps=0.96u pd=1.0u

* access devices, drain shared with the neighbouring cell on the bitline
xac_b BL WL bitb VSS sg13_lv_nmos w=0.20u l=0.13u as=0.030p ad=0.020p ps=0.7u pd=0.3u
xac_t BLB WL VDD VSS sg13_lv_nmos w=0.20u l=0.13u as=0.030p ad=0.020p ps=0.7u pd=0.3u

.ends anicol_cell_one
