* Anicol reference DAC core

.subckt anicol_dac_core CODE0 CODE1 CODE2 CODE3 REN REN_N CALRUN VREFN VDDP VSS

* core enable, the read window or the whole calibration
* Run from reset release to DONE, the core holds VREFN at each code's settled level, so every
* compare of the search sees a settled reference. Between reads it is cut, as below.
xen_n REN CALRUN en_n VDDP VSS anicol_nor2 wn=1u wp=4u
xen en_n en VDDP VSS anicol_inv wn=0.6u wp=1.2u

* REN_N load that the core's headers gave it before the enable gate
* The conveyors' DL dummies cancel the mux kick at the read's start on REN_N's edge, and they were
* sized with this load on REN_N.
xload_ren_n VDDP REN_N VDDP VDDP sg13_lv_pmos w=11u l=0.13u ng=10

* code latches, open while REN is low
* The FSM moves CODE at the falling clock edge, which can come before the compare's read window
* has closed; the latches keep the old code on the legs until REN falls.
xtin0_n CODE0 REN_N lc0 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin0_p CODE0 REN lc0 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc0 lc0 lc0_n VDDP VSS anicol_inv
xlfb0 lc0_n lfb0 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb0_n lfb0 REN lc0 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb0_p lfb0 REN_N lc0 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin1_n CODE1 REN_N lc1 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin1_p CODE1 REN lc1 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc1 lc1 lc1_n VDDP VSS anicol_inv
xlfb1 lc1_n lfb1 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb1_n lfb1 REN lc1 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb1_p lfb1 REN_N lc1 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin2_n CODE2 REN_N lc2 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin2_p CODE2 REN lc2 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc2 lc2 lc2_n VDDP VSS anicol_inv
xlfb2 lc2_n lfb2 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb2_n lfb2 REN lc2 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb2_p lfb2 REN_N lc2 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin3_n CODE3 REN_N lc3 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin3_p CODE3 REN lc3 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc3 lc3 lc3_n VDDP VSS anicol_inv
xlfb3 lc3_n lfb3 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb3_n lfb3 REN lc3 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb3_p lfb3 REN_N lc3 VDDP sg13_lv_pmos w=0.15u l=0.13u

* unit stack, a copy of the cell read path with the cell's own junctions
* The access gate takes the enable, which is at VDDP while enabled, so the stack only draws current then.
xaccess cl en sx VSS sg13_lv_nmos w=0.20u l=0.13u as=0.030p ad=0.020p ps=0.7u pd=0.3u
xpulldown sx VDDP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.054p ad=0.060p ps=0.96u pd=1.0u
xconvey pd0 VDDP cl VSS sg13_lv_nmos w=15u l=0.5u

* PMOS mirror, 40 units in the diode
* Every PMOS is switched at its source, with the switch width in proportion to its units, and the
* diode is closed through a transmission gate, so PBIAS is held between reads.
xhdiode vs0 en_n VDDP VDDP sg13_lv_pmos w=10u l=0.13u ng=10
xpdiode pd0 pbias vs0 VDDP sg13_lv_pmos w=12u l=0.5u ng=40
xpdn pd0 en pbias VSS sg13_lv_nmos w=1u l=0.13u
xpdp pd0 en_n pbias VDDP sg13_lv_pmos w=1u l=0.13u

* leg enables
xnand0 lc0 en en0_n VDDP VSS anicol_nand2
xnand1 lc1 en en1_n VDDP VSS anicol_nand2
xnand2 lc2 en en2_n VDDP VSS anicol_nand2
xnand3 lc3 en en3_n VDDP VSS anicol_nand2

* base of 8 units
xhbase vsb en_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
xbase VREFN pbias vsb VDDP sg13_lv_pmos w=2.4u l=0.5u ng=8

* binary legs
xhleg0 vs1 en0_n VDDP VDDP sg13_lv_pmos w=0.25u l=0.13u
xleg0 VREFN pbias vs1 VDDP sg13_lv_pmos w=0.3u l=0.5u
xhleg1 vs2 en1_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xleg1 VREFN pbias vs2 VDDP sg13_lv_pmos w=0.6u l=0.5u ng=2
xhleg2 vs4 en2_n VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xleg2 VREFN pbias vs4 VDDP sg13_lv_pmos w=1.2u l=0.5u ng=4
xhleg3 vs8 en3_n VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
xleg3 VREFN pbias vs8 VDDP sg13_lv_pmos w=2.4u l=0.5u ng=8

* NMOS diode, 10 units, cut at its drain while the core is off
xndiode nd0 VREFN VSS VSS sg13_lv_nmos w=3u l=0.6u ng=10
xsnd VREFN en nd0 VSS sg13_lv_nmos w=1u l=0.13u

.ends anicol_dac_core
