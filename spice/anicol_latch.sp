* Anicol StrongARM sense latch with SR hold and output driver

.subckt anicol_latch INP INN SAE REN_N Q VDDP VSS

* clocked tail
xtail tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u

* input pair, minimum length for its higher threshold
* With the inputs near 1.1 V a long-channel pair leaves saturation as soon as the drains fall by
* about 0.35 V, and the regenerative pairs then set the offset. 3.1 um2 each.
xinp x1 INP tail VSS sg13_lv_nmos w=24u l=0.13u
xinn x2 INN tail VSS sg13_lv_nmos w=24u l=0.13u

* regenerative pairs
* The NMOS pair sits in series with the inputs and sets most of the offset, so it keeps 4 um2, but
* at half the length of a first cut (4u/1u) it regenerates about 1.4 times faster with less offset.
xnp o1 o2 x1 VSS sg13_lv_nmos w=8u l=0.5u ng=2
xnn o2 o1 x2 VSS sg13_lv_nmos w=8u l=0.5u ng=2
xpp o1 o2 VDDP VDDP sg13_lv_pmos w=3u l=0.5u
xpn o2 o1 VDDP VDDP sg13_lv_pmos w=3u l=0.5u

* precharge while SAE is low
* The output pair's devices are 1.5 um wide because at ss and 0 C 0.5 um devices did not bring the
* side that fell back to VDDP in the 2.6 ns between reads, and the next threshold moved 1.5 mV
* towards the last result (readpath_history). They are off while the latch decides.
xpre1 o1 SAE VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
xpre2 o2 SAE VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
xpre3 x1 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xpre4 x2 SAE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u

* SR hold, set when o2 falls (INP below INN)
* The inverters give o1 and o2 equal loads whatever the held state, to avoid a history offset.
* Their threshold is low because both outputs sag to about 0.5 V before one of them recovers.
xsense1 o1 s1 VDDP VSS anicol_inv wn=0.8u wp=0.15u
xsense2 o2 s2 VDDP VSS anicol_inv wn=0.8u wp=0.15u
xset s2 held held_n VDDP VSS anicol_nor2
xreset s1 held_n held VDDP VSS anicol_nor2

* inputs held at VDDP between reads, once the latch has decided
* Between reads the drain switches leave OUT and OUTR floating on the input gates, and the charge
* that a decision kicked onto them moved the next threshold towards the last result, by 12.9 mV
* either way at tt in readpath_history. Waiting for the decision, not for REN alone, keeps the
* hold off a slow decision. It takes REN_N, not REN: REN's edge times the data line's PMOS dummy
* at the read's start, and four latches on REN slowed that edge.
xundecided s1 s2 undecided VDDP VSS anicol_nor2
xdecided undecided decided VDDP VSS anicol_inv
xhold_n decided REN_N hold_n VDDP VSS anicol_nand2
xhold INP hold_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
xholdr INN hold_n VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u

* output driver for the pin load
xbuf held q_n VDDP VSS anicol_inv wn=0.5u wp=1u
xdrive q_n Q VDDP VSS anicol_inv wn=1.5u wp=3u

.ends anicol_latch
