* Anicol sense amplifier: preamplifier, StrongARM latch, SR hold and output driver

.subckt anicol_latch INP INN REN SAE Q VDDP VSS

* preamplifier, on with REN
* It keeps the latch's kick off OUT and OUTR. The pair's long channel keeps its offset low, and
* the loads stay on, so the latch inputs rest at VDDP between reads.
xptail ps REN VSS VSS sg13_lv_nmos w=0.6u l=2.5u
xpa pn INP ps VSS sg13_lv_nmos w=30u l=0.6u ng=6
xpb pp INN ps VSS sg13_lv_nmos w=30u l=0.6u ng=6
xploada pn VSS VDDP VDDP sg13_lv_pmos w=0.75u l=0.8u
xploadb pp VSS VDDP VDDP sg13_lv_pmos w=0.75u l=0.8u

* clocked tail
xtail tail SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* input pair on the preamplifier outputs, pp follows INP and pn follows INN
xinp x1 pp tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
xinn x2 pn tail VSS sg13_lv_nmos w=4u l=0.13u ng=2

* regenerative pairs, short for speed, since the preamplifier's gain divides their offset
xnp o1 o2 x1 VSS sg13_lv_nmos w=3u l=0.25u ng=2
xnn o2 o1 x2 VSS sg13_lv_nmos w=3u l=0.25u ng=2
xpp o1 o2 VDDP VDDP sg13_lv_pmos w=1u l=0.13u
xpn o2 o1 VDDP VDDP sg13_lv_pmos w=1u l=0.13u

* precharge while SAE is low
xpre1 o1 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre2 o2 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre3 x1 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre4 x2 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u

* SR hold, set when o2 falls (INP below INN)
* The inverters give o1 and o2 equal loads whatever the held state, to avoid a history offset.
* Their threshold is kept low because both outputs sag before one of them recovers.
xsense1 o1 s1 VDDP VSS anicol_inv wn=0.8u wp=0.5u
xsense2 o2 s2 VDDP VSS anicol_inv wn=0.8u wp=0.5u
xset s2 held held_n VDDP VSS anicol_nor2
xreset s1 held_n held VDDP VSS anicol_nor2

* output driver for the pin load, one stage from held_n
xdrive held_n Q VDDP VSS anicol_inv wn=1u wp=2u

* wire estimates: preamplifier outputs to the latch inputs, about 10 um, and the latch's own nodes
cw_pp pp VSS 2f
cw_pn pn VSS 2f
cw_x1 x1 VSS 0.5f
cw_x2 x2 VSS 0.5f
cw_o1 o1 VSS 1f
cw_o2 o2 VSS 1f

.ends anicol_latch
