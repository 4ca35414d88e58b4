* Anicol reference DAC core

.subckt anicol_dac_core CODE0 CODE1 CODE2 CODE3 REN REN_N CALRUN VREFN VDDP VSS

* core enable, the read window or the whole calibration
* Run from reset release to DONE, the core holds VREFN at each code's settled level, so every
* compare of the search sees a settled reference. Between reads it is cut, as below.
* The enable gate takes REN_N, whose driver carries some 250 um of conveyor gates, where its load
* is lost. On REN, the gate and the code latches delayed REN's edge at fs and 85 C until the cell
* had begun to pull DL.
xcalrun_n CALRUN calrun_n VDDP VSS anicol_inv
xen REN_N calrun_n en VDDP VSS anicol_nand2 wn=1u wp=2u
xen_n en en_n VDDP VSS anicol_inv wn=1.5u wp=3u

* REN load, in place of the gates that the core put on REN before its enable gate
* REN's crossing of half the supply is where DL must stand at VCL, and in the first ns of a read DL
* swings by several mV as the mux, the data lines' dummies and the cell act on it (checkerboards).
* With no load here REN crossed early and DL stood 6.9 mV above VCL at ss and 0 C; with the core's
* former gates (4.6 um NMOS, 2.4 um PMOS) 5.26 mV there and 2.34 mV at fs and 85 C, where a later
* crossing meets the cell's pull. At 1.6 times those gates the crossing came 12 ps later at ss
* (4.44 mV) and 8 ps later at fs (3.71 mV), but the tt checkerboard stopped with "timestep too
* small" 2 ns into its first read. 1.5 times is used: 4.98 mV at ss and 0 C, 0.02 mV inside the
* dl_offset row, and 3.54 mV at fs and 85 C (checkerboards).
xload_ren REN VSS VSS VSS sg13_lv_nmos w=6.9u l=0.13u ng=4
xload_ren_p VDDP REN VDDP VDDP sg13_lv_pmos w=3.6u l=0.13u ng=2

* code latches, open while REN is low
* The FSM moves CODE at the falling clock edge, which can come before the compare's read window
* has closed; the latches keep the old code on the legs until REN falls. Their clocks are local
* copies of REN_N.
xlclk_n REN_N lclk_n VDDP VSS anicol_inv
xlclk lclk_n lclk VDDP VSS anicol_inv
xtin0_n CODE0 lclk lc0 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin0_p CODE0 lclk_n lc0 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc0 lc0 lc0_n VDDP VSS anicol_inv
xlfb0 lc0_n lfb0 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb0_n lfb0 lclk_n lc0 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb0_p lfb0 lclk lc0 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin1_n CODE1 lclk lc1 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin1_p CODE1 lclk_n lc1 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc1 lc1 lc1_n VDDP VSS anicol_inv
xlfb1 lc1_n lfb1 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb1_n lfb1 lclk_n lc1 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb1_p lfb1 lclk lc1 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin2_n CODE2 lclk lc2 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin2_p CODE2 lclk_n lc2 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc2 lc2 lc2_n VDDP VSS anicol_inv
xlfb2 lc2_n lfb2 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb2_n lfb2 lclk_n lc2 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb2_p lfb2 lclk lc2 VDDP sg13_lv_pmos w=0.15u l=0.13u
xtin3_n CODE3 lclk lc3 VSS sg13_lv_nmos w=0.3u l=0.13u
xtin3_p CODE3 lclk_n lc3 VDDP sg13_lv_pmos w=0.3u l=0.13u
xlc3 lc3 lc3_n VDDP VSS anicol_inv
xlfb3 lc3_n lfb3 VDDP VSS anicol_inv wn=0.15u wp=0.3u
xtfb3_n lfb3 lclk_n lc3 VSS sg13_lv_nmos w=0.15u l=0.13u
xtfb3_p lfb3 lclk lc3 VDDP sg13_lv_pmos w=0.15u l=0.13u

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
