* Anicol row decoder, the last stage of the 4 to 16 decode, with the local wordline drivers and clamps

.subckt anicol_rowdec ROW_LO0 ROW_LO1 ROW_LO2 ROW_LO3 ROW_HI0 ROW_HI1 ROW_HI2 ROW_HI3
+ WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ VDDP VDD VSS

* Global wordlines, static within the cycle and active low. Each runs only to the four local
* drivers of its row, which the column enables time.
xnand_wl0 ROW_HI0 ROW_LO0 wl_n0 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl1 ROW_HI0 ROW_LO1 wl_n1 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl2 ROW_HI0 ROW_LO2 wl_n2 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl3 ROW_HI0 ROW_LO3 wl_n3 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl4 ROW_HI1 ROW_LO0 wl_n4 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl5 ROW_HI1 ROW_LO1 wl_n5 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl6 ROW_HI1 ROW_LO2 wl_n6 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl7 ROW_HI1 ROW_LO3 wl_n7 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl8 ROW_HI2 ROW_LO0 wl_n8 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl9 ROW_HI2 ROW_LO1 wl_n9 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl10 ROW_HI2 ROW_LO2 wl_n10 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl11 ROW_HI2 ROW_LO3 wl_n11 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl12 ROW_HI3 ROW_LO0 wl_n12 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl13 ROW_HI3 ROW_LO1 wl_n13 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl14 ROW_HI3 ROW_LO2 wl_n14 VDDP VSS anicol_nand2 wn=1.5u wp=2u
xnand_wl15 ROW_HI3 ROW_LO3 wl_n15 VDDP VSS anicol_nand2 wn=1.5u wp=2u

* local drivers beside the decoder
xlocal0 wl_n0 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL0_0 WL0_1 WL0_2 WL0_3 VDDP VSS anicol_lwl
xlocal1 wl_n1 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL1_0 WL1_1 WL1_2 WL1_3 VDDP VSS anicol_lwl
xlocal2 wl_n2 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL2_0 WL2_1 WL2_2 WL2_3 VDDP VSS anicol_lwl
xlocal3 wl_n3 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL3_0 WL3_1 WL3_2 WL3_3 VDDP VSS anicol_lwl
xlocal4 wl_n4 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL4_0 WL4_1 WL4_2 WL4_3 VDDP VSS anicol_lwl
xlocal5 wl_n5 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL5_0 WL5_1 WL5_2 WL5_3 VDDP VSS anicol_lwl
xlocal6 wl_n6 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL6_0 WL6_1 WL6_2 WL6_3 VDDP VSS anicol_lwl
xlocal7 wl_n7 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL7_0 WL7_1 WL7_2 WL7_3 VDDP VSS anicol_lwl
xlocal8 wl_n8 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL8_0 WL8_1 WL8_2 WL8_3 VDDP VSS anicol_lwl
xlocal9 wl_n9 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL9_0 WL9_1 WL9_2 WL9_3 VDDP VSS anicol_lwl
xlocal10 wl_n10 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL10_0 WL10_1 WL10_2 WL10_3 VDDP VSS anicol_lwl
xlocal11 wl_n11 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL11_0 WL11_1 WL11_2 WL11_3 VDDP VSS anicol_lwl
xlocal12 wl_n12 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL12_0 WL12_1 WL12_2 WL12_3 VDDP VSS anicol_lwl
xlocal13 wl_n13 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL13_0 WL13_1 WL13_2 WL13_3 VDDP VSS anicol_lwl
xlocal14 wl_n14 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL14_0 WL14_1 WL14_2 WL14_3 VDDP VSS anicol_lwl
xlocal15 wl_n15 WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3 WL_CLAMP WL15_0 WL15_1 WL15_2 WL15_3 VDDP VSS anicol_lwl

* wire estimates: global wordlines to the drivers beside the decoder, about 10 um, and the column
* enables along the 16 rows of drivers, about 30 um
cwire_wl0 wl_n0 VSS 2f
cwire_wl1 wl_n1 VSS 2f
cwire_wl2 wl_n2 VSS 2f
cwire_wl3 wl_n3 VSS 2f
cwire_wl4 wl_n4 VSS 2f
cwire_wl5 wl_n5 VSS 2f
cwire_wl6 wl_n6 VSS 2f
cwire_wl7 wl_n7 VSS 2f
cwire_wl8 wl_n8 VSS 2f
cwire_wl9 wl_n9 VSS 2f
cwire_wl10 wl_n10 VSS 2f
cwire_wl11 wl_n11 VSS 2f
cwire_wl12 wl_n12 VSS 2f
cwire_wl13 wl_n13 VSS 2f
cwire_wl14 wl_n14 VSS 2f
cwire_wl15 wl_n15 VSS 2f
cwire_en0 WL_EN_N0 VSS 6f
cwire_en1 WL_EN_N1 VSS 6f
cwire_en2 WL_EN_N2 VSS 6f
cwire_en3 WL_EN_N3 VSS 6f

.ends anicol_rowdec
