* Anicol delay cell, non-inverting, for the access timing chains

.subckt anicol_delay A Y VDD VSS l=1u wc=1u

* slow stage, long channels so that the delay needs no large load
xp mid A VDD VDD sg13_lv_pmos w=0.5u l={l}
xn mid A VSS VSS sg13_lv_nmos w=0.15u l={l}

* load, gate capacitance of an NMOS
xcap VSS mid VSS VSS sg13_lv_nmos w={wc} l=1u

* restoring stage
xout mid Y VDD VSS anicol_inv wn=0.3u wp=0.6u

.ends anicol_delay
