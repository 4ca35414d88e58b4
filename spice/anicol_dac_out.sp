* Anicol reference output legs and bleeds for one bit slice

.subckt anicol_dac_out VREFN RL DL REN CALLEG VDDP VSS

* output leg, 10 units of I_ref/10
xleg ld VREFN VSS VSS sg13_lv_nmos w=3u l=0.6u ng=10
xsleg RL REN ld VSS sg13_lv_nmos w=3u l=0.13u

* calibration legs, 1.5 times the output leg, behind the same REN switch
xcal lc VREFN VSS VSS sg13_lv_nmos w=4.5u l=0.6u ng=15
xscal ld CALLEG lc VSS sg13_lv_nmos w=3u l=0.13u

* bleeds, 8 units each
* The bleed sets the 0-read time constant, since only the bleed flows in the conveyor then. It
* stops short of I_ref to keep the conveyor saturated at a stored 1 at ff. DL and RL carry the
* same bleed, so the decision point stays at the cell current against I_ref.
xbleedr lbr VREFN VSS VSS sg13_lv_nmos w=2.4u l=0.6u ng=8
xsbleedr RL REN lbr VSS sg13_lv_nmos w=1.2u l=0.13u
xbleedd lbd VREFN VSS VSS sg13_lv_nmos w=2.4u l=0.6u ng=8
xsbleedd DL REN lbd VSS sg13_lv_nmos w=1.2u l=0.13u

.ends anicol_dac_out
