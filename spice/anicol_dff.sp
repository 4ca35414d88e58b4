* Anicol D flip-flop, rising edge, transmission-gate master and slave

.subckt anicol_dff D CLKN Q QN VDD VSS

* The inverted clock comes in and the true phase is made here. Two phases shared between flops
* overlap by a loaded inverter's delay, and data that changes at the falling edge then races
* through master and slave together.
xclkp CLKN clkp VDD VSS anicol_inv wn=0.3u wp=0.6u

* master, transparent while the clock is low
xmin_n D CLKN m1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmin_p D clkp m1 VDD sg13_lv_pmos w=0.3u l=0.13u
xm m1 m2 VDD VSS anicol_inv wn=0.5u wp=1u
xmfb m2 mfb VDD VSS anicol_inv wn=0.15u wp=0.3u
xmfb_n mfb clkp m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xmfb_p mfb CLKN m1 VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while the clock is high
xsin_n m2 clkp s1 VSS sg13_lv_nmos w=0.5u l=0.13u
xsin_p m2 CLKN s1 VDD sg13_lv_pmos w=0.5u l=0.13u
xs s1 Q VDD VSS anicol_inv wn=0.8u wp=1.6u

* The slave's feedback inverter is also QN. Its feedback gate is off while the slave is
* transparent, so it can be sized for its load without slowing the write.
xsfb Q QN VDD VSS anicol_inv wn=0.3u wp=0.6u
xsfb_n QN CLKN s1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsfb_p QN clkp s1 VDD sg13_lv_pmos w=0.15u l=0.13u

.ends anicol_dff
