* Anicol current conveyor pair with read loads

.subckt anicol_conveyor DL RL OUT OUTR REN_N VDDP VSS

* common-gate conveyors, long channel for a low threshold
xcell cd VDDP DL VSS sg13_lv_nmos w=30u l=0.5u ng=2
xref cdr VDDP RL VSS sg13_lv_nmos w=30u l=0.5u ng=2

* Drain switches, off between reads. Without them OUT, OUTR and the latch input gates hang on
* DL and RL through the conveyors: OUT drains into DL after each read, and a write that takes
* DL to VDD charges OUT, which then drains into DL and the clamp rail after the write.
xsw OUT REN_N cd VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xswr OUTR REN_N cdr VDDP sg13_lv_pmos w=8u l=0.13u ng=2

* loads
* The loads stay on, so they hold OUT and OUTR at VDDP while the drain switches are open and no
* read is in progress. Switch and load together drop at most about 0.25 V at a stored 1 at ff.
xload OUT VSS VDDP VDDP sg13_lv_pmos w=3u l=0.3u
xloadr OUTR VSS VDDP VDDP sg13_lv_pmos w=3u l=0.3u

* DL dummy against the mux kick at the start of a read, off for the whole read window
xc_dl DL REN_N DL VSS sg13_lv_nmos w=5u l=0.5u

.ends anicol_conveyor
