* Anicol idle-column hold: bitline followers for the half-selected cells of an access

.subckt anicol_hold BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RESTORE WDEN VDDP VSS

* any wordline up, static OR of the slice's own wordlines
* The followers must carry current only while a cell on the row conducts. On with no load they
* would lift the idle lines above VCL and push their current into the clamp rail.
xnor_a_p1 na1 WL0 VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_a_p2 na2 WL1 na1 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_a_p3 na3 WL2 na2 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_a_p4 none_a WL3 na3 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_a_n1 none_a WL0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_a_n2 none_a WL1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_a_n3 none_a WL2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_a_n4 none_a WL3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_b_p1 nb1 WL4 VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_b_p2 nb2 WL5 nb1 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_b_p3 nb3 WL6 nb2 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_b_p4 none_b WL7 nb3 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_b_n1 none_b WL4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_b_n2 none_b WL5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_b_n3 none_b WL6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_b_n4 none_b WL7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_c_p1 nc1 WL8 VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_c_p2 nc2 WL9 nc1 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_c_p3 nc3 WL10 nc2 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_c_p4 none_c WL11 nc3 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_c_n1 none_c WL8 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_c_n2 none_c WL9 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_c_n3 none_c WL10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_c_n4 none_c WL11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_d_p1 nd1 WL12 VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_d_p2 nd2 WL13 nd1 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_d_p3 nd3 WL14 nd2 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_d_p4 none_d WL15 nd3 VDDP sg13_lv_pmos w=2.4u l=0.13u
xnor_d_n1 none_d WL12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_d_n2 none_d WL13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_d_n3 none_d WL14 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xnor_d_n4 none_d WL15 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xany_p1 wl_up none_a VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xany_p2 wl_up none_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xany_p3 wl_up none_c VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xany_p4 wl_up none_d VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xany_n1 wl_up none_a ma1 VSS sg13_lv_nmos w=2.4u l=0.13u
xany_n2 ma1 none_b ma2 VSS sg13_lv_nmos w=2.4u l=0.13u
xany_n3 ma2 none_c ma3 VSS sg13_lv_nmos w=2.4u l=0.13u
xany_n4 ma3 none_d VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* follower supply, on while a wordline is up and the column idle, and for the column just written
* from the fall of its CSEL to RESTORE, where the followers and a local equalizer bring the pair
* back to the clamp level so that the rail does not have to
xwden_p wden_n WDEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xwden_n wden_n WDEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* column 0: written flag, set while the column is selected with WDEN high, cleared by RESTORE
xw0_p1 written0 CSEL_N0 w0 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw0_p2 w0 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw0_n written0 RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen0_p1 en0 CSEL_N0 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen0_p2 en0 wl_up m0 VDDP sg13_lv_pmos w=1.2u l=0.13u
xen0_p3 m0 written0 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen0_n1 en0 CSEL_N0 n0 VSS sg13_lv_nmos w=0.8u l=0.13u
xen0_n2 n0 wl_up VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xen0_n3 n0 written0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon0_p on0 en0 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xon0_n on0 en0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeq0_p BL0 en0 BLB0 VDDP sg13_lv_pmos w=1u l=0.13u
xeq0_n BL0 on0 BLB0 VSS sg13_lv_nmos w=1u l=0.13u

* column 1: written flag, set while the column is selected with WDEN high, cleared by RESTORE
xw1_p1 written1 CSEL_N1 w1 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw1_p2 w1 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw1_n written1 RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen1_p1 en1 CSEL_N1 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen1_p2 en1 wl_up m1 VDDP sg13_lv_pmos w=1.2u l=0.13u
xen1_p3 m1 written1 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen1_n1 en1 CSEL_N1 n1 VSS sg13_lv_nmos w=0.8u l=0.13u
xen1_n2 n1 wl_up VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xen1_n3 n1 written1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon1_p on1 en1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xon1_n on1 en1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeq1_p BL1 en1 BLB1 VDDP sg13_lv_pmos w=1u l=0.13u
xeq1_n BL1 on1 BLB1 VSS sg13_lv_nmos w=1u l=0.13u

* column 2: written flag, set while the column is selected with WDEN high, cleared by RESTORE
xw2_p1 written2 CSEL_N2 w2 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw2_p2 w2 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw2_n written2 RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen2_p1 en2 CSEL_N2 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen2_p2 en2 wl_up m2 VDDP sg13_lv_pmos w=1.2u l=0.13u
xen2_p3 m2 written2 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen2_n1 en2 CSEL_N2 n2 VSS sg13_lv_nmos w=0.8u l=0.13u
xen2_n2 n2 wl_up VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xen2_n3 n2 written2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon2_p on2 en2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xon2_n on2 en2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeq2_p BL2 en2 BLB2 VDDP sg13_lv_pmos w=1u l=0.13u
xeq2_n BL2 on2 BLB2 VSS sg13_lv_nmos w=1u l=0.13u

* column 3: written flag, set while the column is selected with WDEN high, cleared by RESTORE
xw3_p1 written3 CSEL_N3 w3 VDDP sg13_lv_pmos w=0.6u l=0.13u
xw3_p2 w3 wden_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xw3_n written3 RESTORE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xen3_p1 en3 CSEL_N3 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen3_p2 en3 wl_up m3 VDDP sg13_lv_pmos w=1.2u l=0.13u
xen3_p3 m3 written3 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
xen3_n1 en3 CSEL_N3 n3 VSS sg13_lv_nmos w=0.8u l=0.13u
xen3_n2 n3 wl_up VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xen3_n3 n3 written3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xon3_p on3 en3 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
xon3_n on3 en3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xeq3_p BL3 en3 BLB3 VDDP sg13_lv_pmos w=1u l=0.13u
xeq3_n BL3 on3 BLB3 VSS sg13_lv_nmos w=1u l=0.13u

* Every follower has its own header. Two followers on one drain node would join BL and BLB
* through their channels whenever the headers are off, and fight the write driver.
xhd_bl0 fd_bl0 en0 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_blb0 fd_blb0 en0 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_bl1 fd_bl1 en1 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_blb1 fd_blb1 en1 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_bl2 fd_bl2 en2 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_blb2 fd_blb2 en2 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_bl3 fd_bl3 en3 VDDP VDDP sg13_lv_pmos w=2u l=0.13u
xhd_blb3 fd_blb3 en3 VDDP VDDP sg13_lv_pmos w=2u l=0.13u

* Followers are conveyor copies with their gates at VDDP, so a line carrying a cell's current
* sits near the conveyor's own level. Each takes about half a cell current at VCL, so the
* loaded line and the idle line of a column push and pull the rail by about the same amount.
xf_bl0 fd_bl0 VDDP BL0 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_blb0 fd_blb0 VDDP BLB0 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_bl1 fd_bl1 VDDP BL1 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_blb1 fd_blb1 VDDP BLB1 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_bl2 fd_bl2 VDDP BL2 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_blb2 fd_blb2 VDDP BLB2 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_bl3 fd_bl3 VDDP BL3 VSS sg13_lv_nmos w=16u l=0.5u ng=2
xf_blb3 fd_blb3 VDDP BLB3 VSS sg13_lv_nmos w=16u l=0.5u ng=2

.ends anicol_hold
