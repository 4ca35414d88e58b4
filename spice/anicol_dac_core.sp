* Anicol reference DAC core

.subckt anicol_dac_core CODE0 CODE1 CODE2 CODE3 REN REN_N VREFN VDDP VSS

* unit stack, a copy of the cell read path with the cell's own junctions
* The access gate takes REN, which is at VDDP during the read, so the stack only draws current then.
xaccess cl REN sx VSS sg13_lv_nmos w=0.20u l=0.13u as=0.030p ad=0.020p ps=0.7u pd=0.3u
xpulldown sx VDDP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.054p ad=0.060p ps=0.96u pd=1.0u
xconvey pd0 VDDP cl VSS sg13_lv_nmos w=15u l=0.5u

* PMOS mirror, 40 units in the diode
* Every PMOS is switched at its source, with the switch width in proportion to its units, and the
* diode is closed through a transmission gate, so PBIAS is held between reads.
xhdiode vs0 REN_N VDDP VDDP sg13_lv_pmos w=10u l=0.13u ng=10
xpdiode pd0 pbias vs0 VDDP sg13_lv_pmos w=12u l=0.5u ng=40
xpdn pd0 REN pbias VSS sg13_lv_nmos w=1u l=0.13u
xpdp pd0 REN_N pbias VDDP sg13_lv_pmos w=1u l=0.13u

* leg enables
xnand0 CODE0 REN en0_n VDDP VSS anicol_nand2
xnand1 CODE1 REN en1_n VDDP VSS anicol_nand2
xnand2 CODE2 REN en2_n VDDP VSS anicol_nand2
xnand3 CODE3 REN en3_n VDDP VSS anicol_nand2

* base of 8 units
xhbase vsb REN_N VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=2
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

* NMOS diode, 10 units, cut at its drain while REN is low
xndiode nd0 VREFN VSS VSS sg13_lv_nmos w=3u l=0.6u ng=10
xsnd VREFN REN nd0 VSS sg13_lv_nmos w=1u l=0.13u

.ends anicol_dac_core
