* Anicol clamp rail generator

.subckt anicol_vcl_gen VCL VREFN VCL_EN PD_N VDDP VSS

* enable
xnand VCL_EN PD_N en_n VDDP VSS anicol_nand2
xinv en_n en VDDP VSS anicol_inv

* half-scale load and conveyor
* The sink is I_ref/2 rather than I_ref/10 because the rail must take back the charge that the
* conveyor drains and the restore switches push into the lines after every read.
xload rd en_n VDDP VDDP sg13_lv_pmos w=1.1u l=0.3u
xconvey rd VDDP VCL VSS sg13_lv_nmos w=7.5u l=0.5u

* sink of I_ref/2, five DAC units
xsink ls VREFN VSS VSS sg13_lv_nmos w=1.5u l=0.6u ng=5
xssink VCL en ls VSS sg13_lv_nmos w=1u l=0.13u

* keeper at the conveyor's current density, I_ref/240
* Its gates take PD_N, so it holds VCL whenever the periphery is up, clock or no clock.
xkeep1 VDDP PD_N k1 VSS sg13_lv_nmos w=0.15u l=0.6u
xkeep2 k1 PD_N VCL VSS sg13_lv_nmos w=0.15u l=0.6u
xkswitch VCL PD_N ks0 VSS sg13_lv_nmos w=0.15u l=0.13u
xksink1 ks0 VREFN ks1 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink2 ks1 VREFN ks2 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink3 ks2 VREFN ks3 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink4 ks3 VREFN ks4 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink5 ks4 VREFN ks5 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink6 ks5 VREFN ks6 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink7 ks6 VREFN ks7 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink8 ks7 VREFN ks8 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink9 ks8 VREFN ks9 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink10 ks9 VREFN ks10 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink11 ks10 VREFN ks11 VSS sg13_lv_nmos w=0.15u l=0.6u
xksink12 ks11 VREFN VSS VSS sg13_lv_nmos w=0.15u l=0.6u

.ends anicol_vcl_gen
