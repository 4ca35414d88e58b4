* Anicol current conveyor pair with read loads

.subckt anicol_conveyor DL RL OUT OUTR REN_N VDDP VSS

* common-gate conveyors, long channel for a low threshold
xcell cd VDDP DL VSS sg13_lv_nmos w=15u l=0.5u
xref cdr VDDP RL VSS sg13_lv_nmos w=15u l=0.5u

* Drain switches, off between reads. Without them OUT, OUTR and the latch input gates hang on
* DL and RL through the conveyors: OUT drains into DL after each read, and a write that takes
* DL to VDD charges OUT, which then drains into DL and the clamp rail after the write.
xsw OUT REN_N cd VDDP sg13_lv_pmos w=12u l=0.13u ng=4
xswr OUTR REN_N cdr VDDP sg13_lv_pmos w=12u l=0.13u ng=4

* loads with their headers
* The loads are enabled at their sources with their gates held at VSS. A load switched at its gate
* dumps its channel charge into OUT when REN rises, just as the latch starts to precharge.
* Header, load and drain switch together drop at most about 0.2 V at a stored 1 at ff, which
* keeps the conveyor saturated.
xhead hd REN_N VDDP VDDP sg13_lv_pmos w=12u l=0.13u ng=2
xheadr hdr REN_N VDDP VDDP sg13_lv_pmos w=12u l=0.13u ng=2
xload OUT VSS hd VDDP sg13_lv_pmos w=2.6u l=0.3u
xloadr OUTR VSS hdr VDDP sg13_lv_pmos w=2.6u l=0.3u

* DL dummy against the mux kick at the start of a read, off for the whole read window
xc_dl DL REN_N DL VSS sg13_lv_nmos w=5u l=0.5u

.ends anicol_conveyor
