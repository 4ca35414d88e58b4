* Anicol reference output legs and bleeds for one bit slice

.subckt anicol_dac_out VREFN RL DL REN CALLEG VDDP VSS

* output leg, 10 units of I_ref/10
xleg ld VREFN VSS VSS sg13_lv_nmos w=3u l=0.6u ng=10
xsleg RL REN ld VSS sg13_lv_nmos w=3u l=0.13u

* calibration legs, 1.5 times the output leg, behind the same REN switch
xcal lc VREFN VSS VSS sg13_lv_nmos w=4.5u l=0.6u ng=15
xscal ld CALLEG lc VSS sg13_lv_nmos w=3u l=0.13u

* bleeds, 5 units each
* I_ref/2 rather than I_ref/3. With a third of I_ref a 0 read lets DL creep up towards
* n Ut ln 4 above the reference line at ff and 85 C, about 12 mV more than with a half.
xbleedr lbr VREFN VSS VSS sg13_lv_nmos w=1.5u l=0.6u ng=5
xsbleedr RL REN lbr VSS sg13_lv_nmos w=0.8u l=0.13u
xbleedd lbd VREFN VSS VSS sg13_lv_nmos w=1.5u l=0.6u ng=5
xsbleedd DL REN lbd VSS sg13_lv_nmos w=0.8u l=0.13u

.ends anicol_dac_out
