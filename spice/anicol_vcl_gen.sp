* Anicol clamp rail generator

.subckt anicol_vcl_gen VCL VREFN VCL_EN PD_N VDDP VSS

* enable
xnand VCL_EN PD_N en_n VDDP VSS anicol_nand2
xinv en_n en VDDP VSS anicol_inv

* bias chain: tenth-scale conveyor, PMOS diode, one DAC unit
* The chain runs whenever the periphery is up, so PBIAS is settled when the window opens. It
* costs I_ref/10, against the I_ref/2 of the output stage that runs only in the window.
xrload rr VSS VDDP VDDP sg13_lv_pmos w=0.22u l=0.3u
xrep rr VDDP top VSS sg13_lv_nmos w=1.5u l=0.5u
xpdiode pbias pbias top top sg13_lv_pmos w=8u l=0.5u ng=2
xbswitch pbias PD_N bs VSS sg13_lv_nmos w=0.3u l=0.13u
xbsink bs VREFN VSS VSS sg13_lv_nmos w=0.3u l=0.6u

* PBIAS decoupling, about three times the sink's gate
* Without it PBIAS follows VCL through the sink's gate-source capacitance, and the sink never
* turns on. A PMOS to VDDP stays in inversion down to the ss level of PBIAS.
xpcap VDDP pbias VDDP VDDP sg13_lv_pmos w=16u l=4u ng=2

* push-pull output at five times the chain's current
* The NMOS follower is the half-scale conveyor and sources; the PMOS follower sinks. Both carry
* I_ref/2 when VCL sits at the chain's level, and either turns hard on as VCL leaves it.
xload rd en_n VDDP VDDP sg13_lv_pmos w=1.1u l=0.3u
xconvey rd VDDP VCL VSS sg13_lv_nmos w=7.5u l=0.5u
xsink sd pbias VCL VCL sg13_lv_pmos w=40u l=0.5u ng=10
xssink sd en VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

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
