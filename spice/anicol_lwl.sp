* Anicol local wordline drivers of one row, one for each column select

.subckt anicol_lwl GWL_N WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL0 WL1 WL2 WL3 VDDP VSS

* The column enable takes the NOR's supply-side input, so that on an unselected row the enable
* never joins the middle node of the stack to a wordline that is held low.
xdrv0 WL_EN_N0 GWL_N WL0 VDDP VSS anicol_nor2 wn=0.6u wp=3u
xdrv1 WL_EN_N1 GWL_N WL1 VDDP VSS anicol_nor2 wn=0.6u wp=3u
xdrv2 WL_EN_N2 GWL_N WL2 VDDP VSS anicol_nor2 wn=0.6u wp=3u
xdrv3 WL_EN_N3 GWL_N WL3 VDDP VSS anicol_nor2 wn=0.6u wp=3u

* clamps on the always-on side
xclamp0 WL0 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp1 WL1 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp2 WL2 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp3 WL3 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* local wordline wire across the four slices, about 80 um of metal (estimate)
cwire0 WL0 VSS 8f
cwire1 WL1 VSS 8f
cwire2 WL2 VSS 8f
cwire3 WL3 VSS 8f

.ends anicol_lwl
