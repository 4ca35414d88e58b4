* Anicol current conveyor pair with read loads

.subckt anicol_conveyor DL RL OUT OUTR REN_N VDDP VSS

* common-gate conveyors, long channel for a low threshold
xcell OUT VDDP DL VSS sg13_lv_nmos w=15u l=0.5u
xref OUTR VDDP RL VSS sg13_lv_nmos w=15u l=0.5u

* loads, 0.22 V at 85 uA (I1 plus bleed) at fs and ff
xload OUT REN_N VDDP VDDP sg13_lv_pmos w=2.2u l=0.3u
xloadr OUTR REN_N VDDP VDDP sg13_lv_pmos w=2.2u l=0.3u

.ends anicol_conveyor
