* Anicol bit-slice periphery: column mux, restore, write driver, conveyor pair, reference legs, latch

.subckt anicol_periphery BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N REN REN_N WDEN
+ D SAE Q VREFN CALLEG VCL VDDP VSS

* column access
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL DL DLB CSEL0 CSEL1 CSEL2 CSEL3
+ CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N VDDP VSS anicol_colmux
xrestore BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RBL RBLB DL DLB RL VCL
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N RESTORE EQ_N VDDP VSS anicol_restore
xwdrv DL DLB D WDEN VDDP VSS anicol_wdrv

* write recovery of DL and DLB, from the fall of WDEN to RESTORE after a write and in the
* equalize window: followers lift the equalized pair back to the clamp level
xwden_n WDEN wden_n VDDP VSS anicol_inv
xwrote_p wrote wden_n VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xwrote_n wrote RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrec wrote wden_n rec_n VDDP VSS anicol_nand2
xrec_eq rec_n EQ_N recover_x VDDP VSS anicol_nand2
xrecover_n recover_x recover_n VDDP VSS anicol_inv wn=0.6u wp=1.2u
xrecover recover_n recover VDDP VSS anicol_inv
xeqw_p DL recover_n DLB VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xeqw_n DL recover DLB VSS sg13_lv_nmos w=4u l=0.13u
xhd_dlb fd_dlb recover_n VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xf_dlb fd_dlb VDDP DLB VSS sg13_lv_nmos w=16u l=0.5u ng=2
xhd_dl fd_dl recover_n VDDP VDDP sg13_lv_pmos w=8u l=0.13u ng=2
xf_dl fd_dl VDDP DL VSS sg13_lv_nmos w=16u l=0.5u ng=2

* recovery sinks at the rail replica's current density
* A follower with its sink is a copy of the rail generator and settles at VCL. Without the sink it
* pushed its no-load current into the rail, which sinks only I_ref/2. The 16 um followers take 11
* units (10.7 at the replica's density), so a line ends a little below VCL, where the rail is strong.

* late RESTORE, about 0.4 ns after RESTORE
* The sinks stay on past RESTORE. A follower's drain node is still near VDDP when its header
* opens, and it drains through the follower into the line for about a nanosecond.
xrd1_p restore_d1 RESTORE VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u
xrd1_n restore_d1 RESTORE VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xrd2_p restore_late restore_d1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u
xrd2_n restore_late restore_d1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* DL and DLB sinks, from the fall of WDEN to the late RESTORE after a write, flag buffered as below
xwrote_late_p wrote_late wden_n VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
xwrote_late_n wrote_late restore_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwrote_late_i wrote_late wrote_late_n VDDP VSS anicol_inv
xwrote_late_b wrote_late_n sink_dl_on VDDP VSS anicol_inv
xsk_dl sk_dl VREFN VSS VSS sg13_lv_nmos w=3.3u l=0.6u ng=11
xsa_dl sa_dl wden_n sk_dl VSS sg13_lv_nmos w=1u l=0.13u
xssk_dl DL sink_dl_on sa_dl VSS sg13_lv_nmos w=1u l=0.13u
xsk_dlb sk_dlb VREFN VSS VSS sg13_lv_nmos w=3.3u l=0.6u ng=11
xsa_dlb sa_dlb wden_n sk_dlb VSS sg13_lv_nmos w=1u l=0.13u
xssk_dlb DLB sink_dl_on sa_dlb VSS sg13_lv_nmos w=1u l=0.13u

* RL floats through a write and the reference conveyor's drain lifts it, so it joins DL for
* the recovery
xrl_n RL recover DL VSS sg13_lv_nmos w=1u l=0.13u
xrl_p RL recover_n DL VDDP sg13_lv_pmos w=1u l=0.13u

* written-column flags, as in the hold but cleared by the late RESTORE, for the bitline sinks
* The flags are dynamic nodes and reach the sink switches through two inverters. Driven straight
* onto the switch gates, they went about 0.3 V past the rails through the gate capacitance.
xw0_p1 written0 CSEL_N0 w0 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw0_p2 w0 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw0_n written0 restore_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xw0_i written0 written0_n VDDP VSS anicol_inv
xw0_b written0_n sink0_on VDDP VSS anicol_inv
xw1_p1 written1 CSEL_N1 w1 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw1_p2 w1 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw1_n written1 restore_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xw1_i written1 written1_n VDDP VSS anicol_inv
xw1_b written1_n sink1_on VDDP VSS anicol_inv
xw2_p1 written2 CSEL_N2 w2 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw2_p2 w2 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw2_n written2 restore_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xw2_i written2 written2_n VDDP VSS anicol_inv
xw2_b written2_n sink2_on VDDP VSS anicol_inv
xw3_p1 written3 CSEL_N3 w3 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw3_p2 w3 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw3_n written3 restore_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xw3_i written3 written3_n VDDP VSS anicol_inv
xw3_b written3_n sink3_on VDDP VSS anicol_inv

* bitline sinks, one pair a slice, steered to the written column once it is deselected
xsk_bl sk_bl VREFN VSS VSS sg13_lv_nmos w=3.3u l=0.6u ng=11
xsk_blb sk_blb VREFN VSS VSS sg13_lv_nmos w=3.3u l=0.6u ng=11
xsw_bl0 BL0 sink0_on sc_bl0 VSS sg13_lv_nmos w=1u l=0.13u
xsc_bl0 sc_bl0 CSEL_N0 sk_bl VSS sg13_lv_nmos w=1u l=0.13u
xsw_blb0 BLB0 sink0_on sc_blb0 VSS sg13_lv_nmos w=1u l=0.13u
xsc_blb0 sc_blb0 CSEL_N0 sk_blb VSS sg13_lv_nmos w=1u l=0.13u
xsw_bl1 BL1 sink1_on sc_bl1 VSS sg13_lv_nmos w=1u l=0.13u
xsc_bl1 sc_bl1 CSEL_N1 sk_bl VSS sg13_lv_nmos w=1u l=0.13u
xsw_blb1 BLB1 sink1_on sc_blb1 VSS sg13_lv_nmos w=1u l=0.13u
xsc_blb1 sc_blb1 CSEL_N1 sk_blb VSS sg13_lv_nmos w=1u l=0.13u
xsw_bl2 BL2 sink2_on sc_bl2 VSS sg13_lv_nmos w=1u l=0.13u
xsc_bl2 sc_bl2 CSEL_N2 sk_bl VSS sg13_lv_nmos w=1u l=0.13u
xsw_blb2 BLB2 sink2_on sc_blb2 VSS sg13_lv_nmos w=1u l=0.13u
xsc_blb2 sc_blb2 CSEL_N2 sk_blb VSS sg13_lv_nmos w=1u l=0.13u
xsw_bl3 BL3 sink3_on sc_bl3 VSS sg13_lv_nmos w=1u l=0.13u
xsc_bl3 sc_bl3 CSEL_N3 sk_bl VSS sg13_lv_nmos w=1u l=0.13u
xsw_blb3 BLB3 sink3_on sc_blb3 VSS sg13_lv_nmos w=1u l=0.13u
xsc_blb3 sc_blb3 CSEL_N3 sk_blb VSS sg13_lv_nmos w=1u l=0.13u

* current-mode read
xconveyor DL RL OUT OUTR REN_N VDDP VSS anicol_conveyor
* The reference leg and the bleeds start only once RESTORE has let go of DL and RL. Started
* with REN, they drew their current from the clamp rail while RESTORE was still falling.
xlegs_on REN_N RESTORE legs_on VDDP VSS anicol_nor2 wn=0.6u wp=2.4u
xleg VREFN RL DL legs_on CALLEG VDDP VSS anicol_dac_out

* PMOS DL dummy, on between reads
* It gives DL charge back as REN rises, against the conveyor's NMOS dummy, which takes charge
* from DL before the mux is on.
xc_dlp DL REN DL VDDP sg13_lv_pmos w=0.6u l=0.25u
xlatch OUT OUTR SAE REN_N Q VDDP VSS anicol_latch

* wire estimates: data lines across four columns to the periphery, about 40 um each
cw_dl DL VSS 8f
cw_dlb DLB VSS 8f
cw_rl RL VSS 8f

.ends anicol_periphery
