* Anicol access control: pin flops, access decode and self-timed pulses

.subckt anicol_control CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S
+ RA0 RA1 RA2 RA3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 WD0 WD1 WD2 WD3 REN REN_N WL_EN SAE WDEN EQ_N RESTORE VCL_EN
+ CALLEG CALRUN VDDP VSS sense_l=1u sense_wc=1.82u

* clock buffer, clock_n carrying the phase gates of thirteen flops (about 30 fF)
xclka CLK clock_n VDDP VSS anicol_inv wn=2u wp=4u
xclkb clock_n clock VDDP VSS anicol_inv wn=0.6u wp=1.2u

* pin flops, CS taken only once calibration is done
xcs_ok CS DONE cs_ok_n VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xfcs cs_ok_n clock_n cs_n cs_q VDDP VSS anicol_dff
xfwe WE clock_n we_q we_n VDDP VSS anicol_dff
xfcal CAL clock_n cal_q cal_n VDDP VSS anicol_dff
xfa0 A0 clock_n a0_q a0_n VDDP VSS anicol_dff
xfa1 A1 clock_n a1_q a1_n VDDP VSS anicol_dff
xfa2 A2 clock_n RA0 ra0_n VDDP VSS anicol_dff
xfa3 A3 clock_n RA1 ra1_n VDDP VSS anicol_dff
xfa4 A4 clock_n RA2 ra2_n VDDP VSS anicol_dff
xfa5 A5 clock_n RA3 ra3_n VDDP VSS anicol_dff
xfd0 D0 clock_n WD0 wd0_n VDDP VSS anicol_dff
xfd1 D1 clock_n WD1 wd1_n VDDP VSS anicol_dff
xfd2 D2 clock_n WD2 wd2_n VDDP VSS anicol_dff
xfd3 D3 clock_n WD3 wd3_n VDDP VSS anicol_dff

* Access decode. RST_S gates the flopped requests directly, so it holds every enable low at once.
xenable RST_S enable VDDP VSS anicol_inv wn=0.6u wp=1.2u
xmemory_n cs_q enable memory_n VDDP VSS anicol_nand2
xread_n cs_q we_n enable read_n VDDP VSS anicol_nand3
xwrite_n cs_q we_q enable write_n VDDP VSS anicol_nand3
xcompare_n cal_q enable compare_n VDDP VSS anicol_nand2
xwrite write_n write VDDP VSS anicol_inv
xread read_n read VDDP VSS anicol_inv
xcompare compare_n compare VDDP VSS anicol_inv wn=0.6u wp=1.2u
xsense read_n compare_n sense VDDP VSS anicol_nand2
xaccess memory_n compare_n access VDDP VSS anicol_nand2

* column decode, static within the cycle
xcol0_n cs_q a1_n a0_n col0_n VDDP VSS anicol_nand3
xcol1_n cs_q a1_n a0_q col1_n VDDP VSS anicol_nand3
xcol2_n cs_q a1_q a0_n col2_n VDDP VSS anicol_nand3
xcol3_n cs_q a1_q a0_q col3_n VDDP VSS anicol_nand3
xcol0 col0_n col0 VDDP VSS anicol_inv
xcol1 col1_n col1 VDDP VSS anicol_inv
xcol2 col2_n col2 VDDP VSS anicol_inv
xcol3 col3_n col3 VDDP VSS anicol_inv

* RCELL is not flopped. The FSM moves it at the falling edge, after the replica wordlines of
* the compare have closed, and holds it until the next falling edge.
xrcell0_n RCELL0 rcell0_n VDDP VSS anicol_inv
xrcell1_n RCELL1 rcell1_n VDDP VSS anicol_inv
xrep0_n compare rcell1_n rcell0_n rep0_n VDDP VSS anicol_nand3
xrep1_n compare rcell1_n RCELL0 rep1_n VDDP VSS anicol_nand3
xrep2_n compare RCELL1 rcell0_n rep2_n VDDP VSS anicol_nand3
xrep3_n compare RCELL1 RCELL0 rep3_n VDDP VSS anicol_nand3
xrep0 rep0_n rep0 VDDP VSS anicol_inv
xrep1 rep1_n rep1 VDDP VSS anicol_inv
xrep2 rep2_n rep2 VDDP VSS anicol_inv
xrep3 rep3_n rep3 VDDP VSS anicol_inv

* Timing chain. Each tap rises a fixed delay after the rising clock edge and falls the same delay
* after the falling edge, so a pulse is a tap ANDed with a later inverted tap, and every pulse must
* end before the falling edge. The start tap must rise after the decode above has settled, since
* the previous cycle's enables are still there until then and a pulse would glitch.
xdstart clock start_d VDDP VSS anicol_delay l=0.4u wc=0.15u
xstart_a start_d enable start_a VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xstart start_a start VDDP VSS anicol_inv wn=1.5u wp=3u

* WL-to-SAE delay setting (sense_l, sense_wc): 2.0 ns at ss, 1.08 V and 0 C, 2.4 ns at 85 C, from
* the wordline's rise to SAE in the macro
xdsense start sense_d VDDP VSS anicol_delay l={sense_l} wc={sense_wc}
xsense_n sense_d sense_t_n VDDP VSS anicol_inv wn=0.8u wp=1.6u
xsense_t sense_t_n sense_t VDDP VSS anicol_inv wn=0.6u wp=1.2u

* The close tap ends CSEL, RSEL and REN after the latch has taken its inputs and the wordline is
* down. The release tap ends WDEN once CSEL is down, so that the driver holds DL while the mux
* closes and its channel charge cannot pull DL below ground. The finish tap ends the equalizer and
* the restore gap.
* The equalizer window lets the recovery followers lift DL and DLB from the rails to near the clamp
* level before RESTORE, about 0.6 ns at tt. A 0.15 ns window left DL at 50 mV when RESTORE joined
* it to the rail, and each write pulled VCL about 100 mV down.
xdclose sense_d close VDDP VSS anicol_delay l=0.8u wc=0.15u
xclose_n close close_n VDDP VSS anicol_inv wn=1.5u wp=3u
xdrelease close release VDDP VSS anicol_delay l=1.2u wc=0.15u
xrelease_n release release_n VDDP VSS anicol_inv
xdfinish release finish VDDP VSS anicol_delay l=1.5u wc=0.15u
xfinish_n finish finish_n VDDP VSS anicol_inv

* wordline window, ending at the sense tap for a read and a write alike, WL_EN carrying the row
* decoder's 16 last-stage gates. A write needs the long window: at sf, 0 C the driver takes about
* 1.1 ns to pull BL from the clamp level to ground, and a window ending 1 ns after the wordline
* rose lost every written 1 there. The half-selected cells of a write draw from the idle-column
* followers, not from the clamp rail.
xwlr_x read start sense_t_n wlr_x VDDP VSS anicol_nand3 wn=1.5u wp=1u
xwlw_x write start sense_t_n wlw_x VDDP VSS anicol_nand3 wn=1.5u wp=1u
xwl_en wlr_x wlw_x WL_EN VDDP VSS anicol_nand2 wn=3u wp=4u
xrwl0_x compare start close_n rwl0_x VDDP VSS anicol_nand3
xrwl1_0x rep0 start close_n rwl1_0x VDDP VSS anicol_nand3
xrwl1_1x rep1 start close_n rwl1_1x VDDP VSS anicol_nand3
xrwl1_2x rep2 start close_n rwl1_2x VDDP VSS anicol_nand3
xrwl1_3x rep3 start close_n rwl1_3x VDDP VSS anicol_nand3
xrwl0 rwl0_x RWL0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_0 rwl1_0x RWL1_0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_1 rwl1_1x RWL1_1 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_2 rwl1_2x RWL1_2 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_3 rwl1_3x RWL1_3 VDDP VSS anicol_inv wn=0.8u wp=1.6u

* Column selects. CSEL carries the mux gates and CSEL_N the dummies and restore switches. The mux
* gates sit near threshold at the clamp level, so CSEL switches only about 0.2 pF. Both phases take
* the same two stages from the decode, CSEL through a pass gate that is always on, so that their
* edges cross together and the dummies cancel the mux. The pass gate's size trims that match. The
* NAND3's wide pull-up ends CSEL quickly, ahead of WDEN.
xsel0_x col0 start close_n sel0_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel1_x col1 start close_n sel1_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel2_x col2 start close_n sel2_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel3_x col3 start close_n sel3_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel0_tp sel0_x VSS sel0_p VDDP sg13_lv_pmos w=4u l=0.13u
xsel0_tn sel0_x VDDP sel0_p VSS sg13_lv_nmos w=2u l=0.13u
xsel1_tp sel1_x VSS sel1_p VDDP sg13_lv_pmos w=4u l=0.13u
xsel1_tn sel1_x VDDP sel1_p VSS sg13_lv_nmos w=2u l=0.13u
xsel2_tp sel2_x VSS sel2_p VDDP sg13_lv_pmos w=4u l=0.13u
xsel2_tn sel2_x VDDP sel2_p VSS sg13_lv_nmos w=2u l=0.13u
xsel3_tp sel3_x VSS sel3_p VDDP sg13_lv_pmos w=4u l=0.13u
xsel3_tn sel3_x VDDP sel3_p VSS sg13_lv_nmos w=2u l=0.13u
xcsel0 sel0_p CSEL0 VDDP VSS anicol_inv wn=7u wp=11u
xcsel1 sel1_p CSEL1 VDDP VSS anicol_inv wn=7u wp=11u
xcsel2 sel2_p CSEL2 VDDP VSS anicol_inv wn=7u wp=11u
xcsel3 sel3_p CSEL3 VDDP VSS anicol_inv wn=7u wp=11u
xsel0_a sel0_x sel0_a VDDP VSS anicol_inv wn=1u wp=2u
xsel1_a sel1_x sel1_a VDDP VSS anicol_inv wn=1u wp=2u
xsel2_a sel2_x sel2_a VDDP VSS anicol_inv wn=1u wp=2u
xsel3_a sel3_x sel3_a VDDP VSS anicol_inv wn=1u wp=2u
xcsel_n0 sel0_a CSEL_N0 VDDP VSS anicol_inv wn=2.5u wp=5u
xcsel_n1 sel1_a CSEL_N1 VDDP VSS anicol_inv wn=2.5u wp=5u
xcsel_n2 sel2_a CSEL_N2 VDDP VSS anicol_inv wn=2.5u wp=5u
xcsel_n3 sel3_a CSEL_N3 VDDP VSS anicol_inv wn=2.5u wp=5u

* replica column select, compares only, the same two phases as a column
xrsel_x compare start close_n rsel_x VDDP VSS anicol_nand3
xrsel_tp rsel_x VSS rsel_p VDDP sg13_lv_pmos w=0.5u l=0.13u
xrsel_tn rsel_x VDDP rsel_p VSS sg13_lv_nmos w=0.3u l=0.13u
xrsel rsel_p RSEL VDDP VSS anicol_inv wn=1.5u wp=3u
xrsel_a rsel_x rsel_a VDDP VSS anicol_inv wn=0.3u wp=0.6u
xrsel_n rsel_a RSEL_N VDDP VSS anicol_inv wn=0.6u wp=1.2u

* REN and REN_N, reads and compares
xren_x sense start close_n ren_x VDDP VSS anicol_nand3 wn=1.2u wp=1.2u
xren ren_x REN VDDP VSS anicol_inv wn=0.8u wp=1.6u
xren_a ren_x ren_a VDDP VSS anicol_inv wn=0.8u wp=1.6u
xren_n ren_a REN_N VDDP VSS anicol_inv wn=3u wp=6u

* SAE is set at the sense tap of a read or compare and held until the start of the next access.
* Its precharge then kicks OUT and OUTR while the loads are on, instead of after REN has fallen,
* when the kicked charge would drain through the conveyors into DL and RL.
xsae_x sense sense_t sae_x VDDP VSS anicol_nand2 wn=1u wp=1u
xsae_rst_x access start sense_t_n sae_rst_x VDDP VSS anicol_nand3
xsae_set sae_x sae_hold_n sae_hold VDDP VSS anicol_nand2 wn=1u wp=1u
xsae_rst sae_rst_x sae_hold sae_hold_n VDDP VSS anicol_nand2
xsae_a sae_hold sae_a VDDP VSS anicol_inv wn=0.6u wp=1.2u
xsae sae_a SAE VDDP VSS anicol_inv wn=1.5u wp=3u

* write driver enable, ending after CSEL is down
xwden_x write start release_n wden_x VDDP VSS anicol_nand3
xwden wden_x WDEN VDDP VSS anicol_inv wn=1.6u wp=1.6u

* Equalizer after a write. Started from the release tap alone, EQ_N fell up to 0.1 ns ahead of
* WDEN and the equalizer shorted DL to DLB against the driver, so the pulse also waits for WDEN to
* be low. The strong WDEN pull-down and the NOR's wide PMOS keep that wait short.
xeq_x write release finish_n eq_x VDDP VSS anicol_nand3
xeq_a eq_x WDEN eq_a VDDP VSS anicol_nor2 wn=0.6u wp=2.4u
xeq_n eq_a EQ_N VDDP VSS anicol_inv wn=0.8u wp=1.6u

* restore switches off during every access
xrestore_x access start finish_n restore_x VDDP VSS anicol_nand3
xrestore_a restore_x restore_a VDDP VSS anicol_inv
xrestore restore_a RESTORE VDDP VSS anicol_inv wn=0.8u wp=1.6u

* rail generator window from every rising edge to the sense tap after the falling edge
xvcl_en clock_n sense_t_n VCL_EN VDDP VSS anicol_nand2 wn=1.2u wp=1.6u

* calibration legs
xcalleg compare_n CALLEG VDDP VSS anicol_inv wn=0.8u wp=1.6u

* DAC core run from reset release until DONE
xdone_n DONE done_n VDDP VSS anicol_inv
xcalrun_x enable done_n calrun_x VDDP VSS anicol_nand2
xcalrun calrun_x CALRUN VDDP VSS anicol_inv

.ends anicol_control
