* Anicol row decoder, 4 to 16, with wordline drivers and clamps

.subckt anicol_rowdec RA0 RA1 RA2 RA3 WL_EN WL_CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* address complements
xinv_ra0 RA0 RA0_N VDDP VSS anicol_inv wn=0.3u wp=0.6u
xinv_ra1 RA1 RA1_N VDDP VSS anicol_inv wn=0.3u wp=0.6u
xinv_ra2 RA2 RA2_N VDDP VSS anicol_inv wn=0.3u wp=0.6u
xinv_ra3 RA3 RA3_N VDDP VSS anicol_inv wn=0.3u wp=0.6u

* static predecode, settled before WL_EN rises
xnand_lo0 RA0_N RA1_N lo_n0 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_lo0 lo_n0 lo0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_lo1 RA0 RA1_N lo_n1 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_lo1 lo_n1 lo1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_lo2 RA0_N RA1 lo_n2 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_lo2 lo_n2 lo2 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_lo3 RA0 RA1 lo_n3 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_lo3 lo_n3 lo3 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_hi0 RA2_N RA3_N hi_n0 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_hi0 hi_n0 hi0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_hi1 RA2 RA3_N hi_n1 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_hi1 hi_n1 hi1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_hi2 RA2_N RA3 hi_n2 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_hi2 hi_n2 hi2 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xnand_hi3 RA2 RA3 hi_n3 VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xinv_hi3 hi_n3 hi3 VDDP VSS anicol_inv wn=0.6u wp=1.2u

* Final decode gated by WL_EN, so that only two stages lie between WL_EN and a wordline.
xnand_wl0 WL_EN hi0 lo0 wl_n0 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl0 wl_n0 WL0 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl1 WL_EN hi0 lo1 wl_n1 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl1 wl_n1 WL1 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl2 WL_EN hi0 lo2 wl_n2 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl2 wl_n2 WL2 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl3 WL_EN hi0 lo3 wl_n3 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl3 wl_n3 WL3 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl4 WL_EN hi1 lo0 wl_n4 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl4 wl_n4 WL4 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl5 WL_EN hi1 lo1 wl_n5 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl5 wl_n5 WL5 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl6 WL_EN hi1 lo2 wl_n6 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl6 wl_n6 WL6 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl7 WL_EN hi1 lo3 wl_n7 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl7 wl_n7 WL7 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl8 WL_EN hi2 lo0 wl_n8 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl8 wl_n8 WL8 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl9 WL_EN hi2 lo1 wl_n9 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl9 wl_n9 WL9 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl10 WL_EN hi2 lo2 wl_n10 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl10 wl_n10 WL10 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl11 WL_EN hi2 lo3 wl_n11 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl11 wl_n11 WL11 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl12 WL_EN hi3 lo0 wl_n12 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl12 wl_n12 WL12 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl13 WL_EN hi3 lo1 wl_n13 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl13 wl_n13 WL13 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl14 WL_EN hi3 lo2 wl_n14 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl14 wl_n14 WL14 VDDP VSS anicol_inv wn=1u wp=2.5u
xnand_wl15 WL_EN hi3 lo3 wl_n15 VDDP VSS anicol_nand3 wn=1.2u wp=0.8u
xdrv_wl15 wl_n15 WL15 VDDP VSS anicol_inv wn=1u wp=2.5u

* wordline clamps on the always-on side
xclamp0 WL0 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp1 WL1 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp2 WL2 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp3 WL3 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp4 WL4 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp5 WL5 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp6 WL6 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp7 WL7 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp8 WL8 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp9 WL9 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp10 WL10 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp11 WL11 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp12 WL12 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp13 WL13 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp14 WL14 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp15 WL15 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* wordline wire, about 16 cell pitches of Metal2 (wire estimate)
cwire0 WL0 VSS 8f
cwire1 WL1 VSS 8f
cwire2 WL2 VSS 8f
cwire3 WL3 VSS 8f
cwire4 WL4 VSS 8f
cwire5 WL5 VSS 8f
cwire6 WL6 VSS 8f
cwire7 WL7 VSS 8f
cwire8 WL8 VSS 8f
cwire9 WL9 VSS 8f
cwire10 WL10 VSS 8f
cwire11 WL11 VSS 8f
cwire12 WL12 VSS 8f
cwire13 WL13 VSS 8f
cwire14 WL14 VSS 8f
cwire15 WL15 VSS 8f

.ends anicol_rowdec
