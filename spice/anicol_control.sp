* Anicol access control: input flops, decode and self-timed pulses

.subckt anicol_control CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S
+ RA0 RA1 RA2 RA3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN
+ CALLEG VDDP VSS

* clock buffer, also the first tap of the timing chain
xclka CLK clock_n VDDP VSS anicol_inv wn=0.6u wp=1.2u
xclkb clock_n clock VDDP VSS anicol_inv wn=1.2u wp=2.4u

* Access decode ahead of the flops, so the enables are valid at clock-to-Q. Accesses are accepted
* only after calibration, and RST_S holds every enable low from the next edge on.
xenable RST_S enable VDDP VSS anicol_inv
xcs_ok_n CS DONE enable cs_ok_n VDDP VSS anicol_nand3
xcs_ok cs_ok_n cs_ok VDDP VSS anicol_inv
xwe_n WE we_n VDDP VSS anicol_inv
xread_dn cs_ok we_n read_dn VDDP VSS anicol_nand2
xwrite_dn cs_ok WE write_dn VDDP VSS anicol_nand2
xcompare_dn CAL enable compare_dn VDDP VSS anicol_nand2
xread_d read_dn read_d VDDP VSS anicol_inv
xwrite_d write_dn write_d VDDP VSS anicol_inv
xcompare_d compare_dn compare_d VDDP VSS anicol_inv
xsense_d read_dn compare_dn sense_d VDDP VSS anicol_nand2
xaccess_d read_dn write_dn compare_dn access_d VDDP VSS anicol_nand3
xmemory_d read_dn write_dn memory_d VDDP VSS anicol_nand2

* column and replica wordline decode
xa0_n A0 a0_n VDDP VSS anicol_inv
xa1_n A1 a1_n VDDP VSS anicol_inv
xcol0_dn memory_d a1_n a0_n col0_dn VDDP VSS anicol_nand3
xcol1_dn memory_d a1_n A0 col1_dn VDDP VSS anicol_nand3
xcol2_dn memory_d A1 a0_n col2_dn VDDP VSS anicol_nand3
xcol3_dn memory_d A1 A0 col3_dn VDDP VSS anicol_nand3
xcol0_d col0_dn col0_d VDDP VSS anicol_inv
xcol1_d col1_dn col1_d VDDP VSS anicol_inv
xcol2_d col2_dn col2_d VDDP VSS anicol_inv
xcol3_d col3_dn col3_d VDDP VSS anicol_inv
xrcell0_n RCELL0 rcell0_n VDDP VSS anicol_inv
xrcell1_n RCELL1 rcell1_n VDDP VSS anicol_inv
xreplica0_dn compare_d rcell1_n rcell0_n replica0_dn VDDP VSS anicol_nand3
xreplica1_dn compare_d rcell1_n RCELL0 replica1_dn VDDP VSS anicol_nand3
xreplica2_dn compare_d RCELL1 rcell0_n replica2_dn VDDP VSS anicol_nand3
xreplica3_dn compare_d RCELL1 RCELL0 replica3_dn VDDP VSS anicol_nand3
xreplica0_d replica0_dn replica0_d VDDP VSS anicol_inv
xreplica1_d replica1_dn replica1_d VDDP VSS anicol_inv
xreplica2_d replica2_dn replica2_d VDDP VSS anicol_inv
xreplica3_d replica3_dn replica3_d VDDP VSS anicol_inv

* input flops
xfread read_d clock read read_n VDDP VSS anicol_dff
xfwrite write_d clock write write_n VDDP VSS anicol_dff
xfcompare compare_d clock compare compare_n VDDP VSS anicol_dff
xfsense sense_d clock sense sense_n VDDP VSS anicol_dff
xfaccess access_d clock access access_n VDDP VSS anicol_dff
xfmemory memory_d clock memory memory_n VDDP VSS anicol_dff
xfcol0 col0_d clock col0 col0_n VDDP VSS anicol_dff
xfcol1 col1_d clock col1 col1_n VDDP VSS anicol_dff
xfcol2 col2_d clock col2 col2_n VDDP VSS anicol_dff
xfcol3 col3_d clock col3 col3_n VDDP VSS anicol_dff
xfreplica0 replica0_d clock replica0 replica0_n VDDP VSS anicol_dff
xfreplica1 replica1_d clock replica1 replica1_n VDDP VSS anicol_dff
xfreplica2 replica2_d clock replica2 replica2_n VDDP VSS anicol_dff
xfreplica3 replica3_d clock replica3 replica3_n VDDP VSS anicol_dff
xfa2 A2 clock a2 a2_n VDDP VSS anicol_dff
xfa3 A3 clock a3 a3_n VDDP VSS anicol_dff
xfa4 A4 clock a4 a4_n VDDP VSS anicol_dff
xfa5 A5 clock a5 a5_n VDDP VSS anicol_dff
xfd0 D0 clock d0 d0_n VDDP VSS anicol_dff
xfd1 D1 clock d1 d1_n VDDP VSS anicol_dff
xfd2 D2 clock d2 d2_n VDDP VSS anicol_dff
xfd3 D3 clock d3 d3_n VDDP VSS anicol_dff

* Timing chain. Every tap rises a fixed delay after the rising clock edge and falls the same delay
* after the falling edge, so a pulse is a tap ANDed with a later inverted tap. Retune a tap with
* the l and wc of its cell (or more cells). tap03 must rise after the flops have switched, since
* the previous cycle's enables are still there until then and a pulse would glitch.
xdelay03 clock tap03_c VDDP VSS anicol_delay l=0.13u wc=0.15u
xdelay08 tap03_c tap08_c VDDP VSS anicol_delay l=0.5u wc=0.15u
xdelay15 tap08_c tap15 VDDP VSS anicol_delay l=1u wc=2.5u
xdelay22 tap15 tap22 VDDP VSS anicol_delay l=0.13u wc=0.15u
xdelay25 tap22 tap25 VDDP VSS anicol_delay l=0.13u wc=0.15u
xdelay26 tap25 tap26 VDDP VSS anicol_delay l=0.13u wc=0.15u
xdelay28 tap26 tap28 VDDP VSS anicol_delay l=0.8u wc=0.15u
xdelay33 tap28 tap33 VDDP VSS anicol_delay l=1u wc=0.15u

* tap buffers and inverted taps
xtap03a tap03_c tap03_a VDDP VSS anicol_inv
xtap03b tap03_a tap03 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xtap08a tap08_c tap08_n VDDP VSS anicol_inv wn=0.6u wp=1.2u
xtap08b tap08_n tap08 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xtap25n tap25 tap25_n VDDP VSS anicol_inv wn=0.6u wp=1.2u
xtap26n tap26 tap26_n VDDP VSS anicol_inv
xtap28n tap28 tap28_n VDDP VSS anicol_inv
xtap33n tap33 tap33_n VDDP VSS anicol_inv

* REN and REN_N, reads and compares
xren_x sense tap03 tap26_n ren_x VDDP VSS anicol_nand3 wn=1.2u wp=1.2u
xren ren_x REN VDDP VSS anicol_inv wn=0.8u wp=1.6u
xren_a ren_x ren_a VDDP VSS anicol_inv wn=0.8u wp=1.6u
xren_n ren_a REN_N VDDP VSS anicol_inv wn=3u wp=6u

* column select, ending later for writes
xcsel_read read tap25 csel_read_n VDDP VSS anicol_nand2
xcsel_write write tap26 csel_write_n VDDP VSS anicol_nand2
xcsel_end csel_read_n csel_write_n csel_end VDDP VSS anicol_nand2
xcsel_end_n csel_end csel_end_n VDDP VSS anicol_inv
xcsel0_x col0 tap03 csel_end_n csel0_x VDDP VSS anicol_nand3
xcsel1_x col1 tap03 csel_end_n csel1_x VDDP VSS anicol_nand3
xcsel2_x col2 tap03 csel_end_n csel2_x VDDP VSS anicol_nand3
xcsel3_x col3 tap03 csel_end_n csel3_x VDDP VSS anicol_nand3
xcsel0 csel0_x CSEL0 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel1 csel1_x CSEL1 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel2 csel2_x CSEL2 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel3 csel3_x CSEL3 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel0_a csel0_x csel0_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel1_a csel1_x csel1_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel2_a csel2_x csel2_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel3_a csel3_x csel3_a VDDP VSS anicol_inv wn=0.5u wp=1u
xcsel0_n csel0_a CSEL_N0 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel1_n csel1_a CSEL_N1 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel2_n csel2_a CSEL_N2 VDDP VSS anicol_inv wn=1.5u wp=3u
xcsel3_n csel3_a CSEL_N3 VDDP VSS anicol_inv wn=1.5u wp=3u

* replica column select, compares only
xrsel_x compare tap03 tap26_n rsel_x VDDP VSS anicol_nand3
xrsel rsel_x RSEL VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrsel_a rsel_x rsel_a VDDP VSS anicol_inv
xrsel_n rsel_a RSEL_N VDDP VSS anicol_inv wn=0.8u wp=1.6u

* wordline window: WL_EN for the array, replica wordlines in a compare
xwl_x memory tap08 tap25_n wl_x VDDP VSS anicol_nand3
xwl_en wl_x WL_EN VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl0_x compare tap08 tap25_n rwl0_x VDDP VSS anicol_nand3
xrwl0 rwl0_x RWL0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_0x replica0 tap08 tap25_n rwl1_0x VDDP VSS anicol_nand3
xrwl1_1x replica1 tap08 tap25_n rwl1_1x VDDP VSS anicol_nand3
xrwl1_2x replica2 tap08 tap25_n rwl1_2x VDDP VSS anicol_nand3
xrwl1_3x replica3 tap08 tap25_n rwl1_3x VDDP VSS anicol_nand3
xrwl1_0 rwl1_0x RWL1_0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_1 rwl1_1x RWL1_1 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_2 rwl1_2x RWL1_2 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_3 rwl1_3x RWL1_3 VDDP VSS anicol_inv wn=0.8u wp=1.6u

* SAE is set at tap22 of a read or compare and held until the start of the next access. Its
* precharge then kicks OUT and OUTR while the loads are on, instead of after REN has fallen,
* when the kicked charge would drain through the conveyors into DL and RL.
xtap22n tap22 tap22_n VDDP VSS anicol_inv
xsae_x sense tap22 sae_x VDDP VSS anicol_nand2
xsae_rst_x access tap03 tap22_n sae_rst_x VDDP VSS anicol_nand3
xsae_set sae_x sae_hold_n sae_hold VDDP VSS anicol_nand2
xsae_rst sae_rst_x sae_hold sae_hold_n VDDP VSS anicol_nand2
xsae_a sae_hold sae_a VDDP VSS anicol_inv
xsae sae_a SAE VDDP VSS anicol_inv wn=0.8u wp=1.6u

* write driver enable
xwden_x write tap03 tap28_n wden_x VDDP VSS anicol_nand3
xwden wden_x WDEN VDDP VSS anicol_inv wn=0.8u wp=1.6u

* equalizer after a write
xeq_x write tap28 tap33_n eq_x VDDP VSS anicol_nand3
xeq_a eq_x eq_a VDDP VSS anicol_inv
xeq_n eq_a EQ_N VDDP VSS anicol_inv wn=0.8u wp=1.6u

* restore switches off during every access
xrestore_x access tap03 tap33_n restore_x VDDP VSS anicol_nand3
xrestore_a restore_x restore_a VDDP VSS anicol_inv
xrestore restore_a RESTORE VDDP VSS anicol_inv wn=0.8u wp=1.6u

* rail generator window after every edge, idle cycles included
xvcl_en clock_n tap08_n VCL_EN VDDP VSS anicol_nand2 wn=1.2u wp=1.6u

* calibration legs, row address and write data
xcalleg compare_n CALLEG VDDP VSS anicol_inv wn=0.8u wp=1.6u
xra0 a2_n RA0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xra1 a3_n RA1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xra2 a4_n RA2 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xra3 a5_n RA3 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwd0 d0_n WD0 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwd1 d1_n WD1 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwd2 d2_n WD2 VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwd3 d3_n WD3 VDDP VSS anicol_inv wn=0.6u wp=1.2u

.ends anicol_control
