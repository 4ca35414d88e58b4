* Anicol StrongARM sense latch with SR hold and output driver

.subckt anicol_latch INP INN SAE Q VDDP VSS

* clocked tail
* Half as wide again as the first cut's 1 um, which starved the pair at ss 85 C. Wider tails
* decide sooner but draw the pair's gate charge from OUT while REN is still up, which kicks DL
* and the clamp rail harder.
xtail tail SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* input pair, minimum length for its higher threshold
* With the inputs near 1.1 V a long-channel pair leaves saturation as soon as the drains fall by
* about 0.35 V, and the regenerative pairs then set the offset. 3.1 um2 each.
xinp x1 INP tail VSS sg13_lv_nmos w=24u l=0.13u
xinn x2 INN tail VSS sg13_lv_nmos w=24u l=0.13u

* regenerative pairs
* The NMOS pair sits in series with the inputs and sets much of the offset, so it keeps its 4 um2,
* now at 0.25 um length for about twice the regeneration speed of 8u/0.5u.
xnp o1 o2 x1 VSS sg13_lv_nmos w=16u l=0.25u ng=4
xnn o2 o1 x2 VSS sg13_lv_nmos w=16u l=0.25u ng=4
xpp o1 o2 VDDP VDDP sg13_lv_pmos w=3u l=0.25u
xpn o2 o1 VDDP VDDP sg13_lv_pmos w=3u l=0.25u

* precharge while SAE is low
* x1 and x2 are precharged too. Left to settle through the regenerative NMOS, they follow the
* inputs' earlier signal through the pair during the read and misread a slow 1 at ss 85 C.
xpre1 o1 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre2 o2 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre3 x1 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre4 x2 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u

* SR hold, set when o2 falls (INP below INN)
* The inverters give o1 and o2 equal loads whatever the held state, to avoid a history offset.
* Their threshold is low because both outputs sag to about 0.5 V before one of them recovers.
xsense1 o1 s1 VDDP VSS anicol_inv wn=1.6u wp=0.3u
xsense2 o2 s2 VDDP VSS anicol_inv wn=1.6u wp=0.3u
xset s2 held held_n VDDP VSS anicol_nor2
xreset s1 held_n held VDDP VSS anicol_nor2

* output driver
* s1 and s2 drive Q themselves, so Q does not wait for the SR hold to flip. Between decisions
* both are off and the hold keeps Q through a small inverter, which the driver overrides.
xrise s2 s2_n VDDP VSS anicol_inv wn=0.5u wp=1u
xup Q s2_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u
xdown Q s1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xbuf held q_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xkeep q_n Q VDDP VSS anicol_inv wn=0.15u wp=0.3u

.ends anicol_latch
