* Anicol access control: pin flops, access decode and self-timed pulses

.subckt anicol_control CLK CS WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE CAL RCELL0 RCELL1 RST_S
+ ROW_LO0 ROW_LO1 ROW_LO2 ROW_LO3 ROW_HI0 ROW_HI1 ROW_HI2 ROW_HI3
+ CSEL0 CSEL1 CSEL2 CSEL3 CSEL_N0 CSEL_N1 CSEL_N2 CSEL_N3 RSEL RSEL_N
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL0 WD0 WD1 WD2 WD3 REN REN_N WL_EN_N0 WL_EN_N1 WL_EN_N2 WL_EN_N3
+ SAE WDEN EQ_N RESTORE VCL_EN CALLEG VDDP VSS sense_l=1u sense_wc=1.34u

* clock pin buffer
xclka CLK clock_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xclkb clock_n clock VDDP VSS anicol_inv wn=0.3u wp=0.6u

* access request, CS taken only once calibration is done, or a calibration compare
xcs_ok CS DONE cs_ok_n VDDP VSS anicol_nand2 wn=0.6u wp=0.6u
xcal_pin CAL cal_pin_n VDDP VSS anicol_inv
xrequest cs_ok_n cal_pin_n request VDDP VSS anicol_nand2

* Clock gate. The request is latched while CLK is low, so the flops and the timing chain see a
* clock edge only in a cycle that accesses the array or compares. The pins and CAL move at the
* falling edge, well inside the transparent phase.
xgate_in_n request clock_n gate_in VSS sg13_lv_nmos w=0.3u l=0.13u
xgate_in_p request clock gate_in VDDP sg13_lv_pmos w=0.3u l=0.13u
xgate_a gate_in gate_n VDDP VSS anicol_inv
xgate_b gate_n gate VDDP VSS anicol_inv wn=0.6u wp=1.2u
xgate_fb_n gate clock gate_in VSS sg13_lv_nmos w=0.15u l=0.13u
xgate_fb_p gate clock_n gate_in VDDP sg13_lv_pmos w=0.15u l=0.13u
xgclock_n CLK gate gclock_n VDDP VSS anicol_nand2 wn=4u wp=4u
xgclock gclock_n gclock VDDP VSS anicol_inv wn=0.6u wp=1.2u

* Requests decoded ahead of the flops, from pins that settle half a cycle before the edge, so that
* the flops hand the access its column, its row pair and its operation with no decode after them
xwe_pin WE we_pin_n VDDP VSS anicol_inv
xa0_pin A0 a0_pin_n VDDP VSS anicol_inv
xa1_pin A1 a1_pin_n VDDP VSS anicol_inv
xa2_pin A2 a2_pin_n VDDP VSS anicol_inv
xa3_pin A3 a3_pin_n VDDP VSS anicol_inv
xa4_pin A4 a4_pin_n VDDP VSS anicol_inv
xa5_pin A5 a5_pin_n VDDP VSS anicol_inv
xcs_ok_b cs_ok_n cs_ok VDDP VSS anicol_inv
xwrite_d_n cs_ok WE write_d_n VDDP VSS anicol_nand2
xcol0_d_n cs_ok a1_pin_n a0_pin_n col0_d_n VDDP VSS anicol_nand3
xcol1_d_n cs_ok a1_pin_n A0 col1_d_n VDDP VSS anicol_nand3
xcol2_d_n cs_ok A1 a0_pin_n col2_d_n VDDP VSS anicol_nand3
xcol3_d_n cs_ok A1 A0 col3_d_n VDDP VSS anicol_nand3
xcol0_d col0_d_n col0_d VDDP VSS anicol_inv
xcol1_d col1_d_n col1_d VDDP VSS anicol_inv
xcol2_d col2_d_n col2_d VDDP VSS anicol_inv
xcol3_d col3_d_n col3_d VDDP VSS anicol_inv
xlo0_d A2 A3 lo0_d VDDP VSS anicol_nor2
xlo1_d a2_pin_n A3 lo1_d VDDP VSS anicol_nor2
xlo2_d A2 a3_pin_n lo2_d VDDP VSS anicol_nor2
xlo3_d a2_pin_n a3_pin_n lo3_d VDDP VSS anicol_nor2
xhi0_d A4 A5 hi0_d VDDP VSS anicol_nor2
xhi1_d a4_pin_n A5 hi1_d VDDP VSS anicol_nor2
xhi2_d A4 a5_pin_n hi2_d VDDP VSS anicol_nor2
xhi3_d a4_pin_n a5_pin_n hi3_d VDDP VSS anicol_nor2

* Flops on the gated clock. Outside an access they hold the last request, which nothing acts on
* without a start from the timing chain. The clock runs only for a read, a write or a compare, so
* a clocked cycle that is not a write senses.
xfwrite write_d_n gclock_n sense_q write_fb VDDP VSS anicol_dff
xfcal CAL gclock_n cal_q cal_n VDDP VSS anicol_dff
xfcol0 col0_d gclock_n col0 col0_n VDDP VSS anicol_dff
xfcol1 col1_d gclock_n col1 col1_n VDDP VSS anicol_dff
xfcol2 col2_d gclock_n col2 col2_n VDDP VSS anicol_dff
xfcol3 col3_d gclock_n col3 col3_n VDDP VSS anicol_dff
xflo0 lo0_d gclock_n ROW_LO0 lo0_n VDDP VSS anicol_dff
xflo1 lo1_d gclock_n ROW_LO1 lo1_n VDDP VSS anicol_dff
xflo2 lo2_d gclock_n ROW_LO2 lo2_n VDDP VSS anicol_dff
xflo3 lo3_d gclock_n ROW_LO3 lo3_n VDDP VSS anicol_dff
xfhi0 hi0_d gclock_n ROW_HI0 hi0_n VDDP VSS anicol_dff
xfhi1 hi1_d gclock_n ROW_HI1 hi1_n VDDP VSS anicol_dff
xfhi2 hi2_d gclock_n ROW_HI2 hi2_n VDDP VSS anicol_dff
xfhi3 hi3_d gclock_n ROW_HI3 hi3_n VDDP VSS anicol_dff
xfd0 D0 gclock_n WD0 wd0_n VDDP VSS anicol_dff
xfd1 D1 gclock_n WD1 wd1_n VDDP VSS anicol_dff
xfd2 D2 gclock_n WD2 wd2_n VDDP VSS anicol_dff
xfd3 D3 gclock_n WD3 wd3_n VDDP VSS anicol_dff

* Access decode. RST_S gates the flopped requests directly, so it holds every enable low at once.
xenable RST_S enable VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwrite_q sense_q write_q VDDP VSS anicol_inv wn=0.6u wp=1.2u
xwrite_n write_q enable write_n VDDP VSS anicol_nand2 wn=1u wp=1u
xcompare_n cal_q enable compare_n VDDP VSS anicol_nand2
xwrite write_n write VDDP VSS anicol_inv wn=0.6u wp=1.2u
xcompare compare_n compare VDDP VSS anicol_inv wn=0.6u wp=1.2u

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
xdstart gclock start_d VDDP VSS anicol_delay l=0.27u wc=0.15u
xstart_a start_d enable start_a VDDP VSS anicol_nand2 wn=2u wp=2u
xstart start_a start VDDP VSS anicol_inv wn=1.5u wp=3u
xstart_wl start_a start_wl VDDP VSS anicol_inv wn=1.5u wp=3u

* The column selects, REN and RESTORE wait only for flops that need no decode after them, so they
* take an earlier tap of their own, two inverters behind the gated clock rather than a delay cell,
* so that it tracks the flops at every corner. The mux, the restore gap and the conveyors are then
* ready before the local wordline opens.
xearly_buffer_a gclock early_b VDDP VSS anicol_inv
xearly_buffer_b early_b start_early_d VDDP VSS anicol_inv
xstart_early_a start_early_d enable start_early_a VDDP VSS anicol_nand2 wn=1.5u wp=1.5u
xstart_early start_early_a start_early VDDP VSS anicol_inv wn=2u wp=4u

* WL-to-SAE delay setting (sense_l, sense_wc): 2.13 ns at ss, 1.08 V and 85 C from the local
* wordline's rise to SAE in logic_control.sp
xdsense start sense_d VDDP VSS anicol_delay l={sense_l} wc={sense_wc}
xsense_n sense_d sense_t_n VDDP VSS anicol_inv wn=0.8u wp=1.6u
xsense_t sense_t_n sense_t VDDP VSS anicol_inv wn=0.6u wp=1.2u

* The close tap ends a read's CSEL, RSEL and REN after the latch has taken its inputs and the
* wordline is down. The release tap ends WDEN. The finish tap ends the equalizer, a write's CSEL
* and the restore gap, so RESTORE holds DL as the mux closes after a write and its channel charge
* cannot pull DL below ground.
* The equalizer window lets the recovery followers lift DL and DLB from the rails to near the clamp
* level before RESTORE, about 0.6 ns at tt. A 0.15 ns window left DL at 50 mV when RESTORE joined
* it to the rail, and each write pulled VCL about 100 mV down.
xdclose sense_d close VDDP VSS anicol_delay l=0.8u wc=0.15u
xclose_n close close_n VDDP VSS anicol_inv wn=1.5u wp=3u
xdrelease close release VDDP VSS anicol_delay l=1.2u wc=0.15u
xrelease_n release release_n VDDP VSS anicol_inv
xdfinish release finish VDDP VSS anicol_delay l=1.5u wc=0.15u
xfinish_n finish finish_n VDDP VSS anicol_inv

* Local wordline enables, one a column, each carrying 16 local drivers beside the row decoder. The
* window ends at the sense tap for a read and a write alike. A write needs the long window: at sf,
* 0 C the driver takes about 1.1 ns to pull BL from the clamp level to ground, and a window ending
* 1 ns after the wordline rose lost every written 1 there.
xwl_en_n0 start_wl col0 sense_t_n WL_EN_N0 VDDP VSS anicol_nand3 wn=4u wp=3u
xwl_en_n1 start_wl col1 sense_t_n WL_EN_N1 VDDP VSS anicol_nand3 wn=4u wp=3u
xwl_en_n2 start_wl col2 sense_t_n WL_EN_N2 VDDP VSS anicol_nand3 wn=4u wp=3u
xwl_en_n3 start_wl col3 sense_t_n WL_EN_N3 VDDP VSS anicol_nand3 wn=4u wp=3u

* replica wordlines, compares only
xrwl0_x compare start sense_t_n rwl0_x VDDP VSS anicol_nand3
xrwl1_0x rep0 start sense_t_n rwl1_0x VDDP VSS anicol_nand3
xrwl1_1x rep1 start sense_t_n rwl1_1x VDDP VSS anicol_nand3
xrwl1_2x rep2 start sense_t_n rwl1_2x VDDP VSS anicol_nand3
xrwl1_3x rep3 start sense_t_n rwl1_3x VDDP VSS anicol_nand3
xrwl0 rwl0_x RWL0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_0 rwl1_0x RWL1_0 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_1 rwl1_1x RWL1_1 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_2 rwl1_2x RWL1_2 VDDP VSS anicol_inv wn=0.8u wp=1.6u
xrwl1_3 rwl1_3x RWL1_3 VDDP VSS anicol_inv wn=0.8u wp=1.6u

* Column selects. CSEL carries the mux gates and CSEL_N the dummies and restore switches. The mux
* gates sit near threshold at the clamp level, so CSEL switches only about 0.2 pF. Both phases take
* the same two stages from the decode, CSEL through a pass gate that is always on, so that their
* edges cross together and the dummies cancel the mux. The pass gate's size trims that match. The
* NAND3's wide pull-up ends CSEL quickly.
* A read's CSEL ends at the close tap. A write's stays on to the finish tap, through the equalizer
* and the write recovery, so that the recovery brings BL and BLB back to the clamp level with DL and
* DLB. Closed at the close tap, the column's restore switches joined the written pair, still at
* the rails, straight to the clamp rail.
xsel_hold_n write finish_n sel_hold_n VDDP VSS anicol_nand2
xsel_open close sel_hold_n sel_open VDDP VSS anicol_nand2 wn=3u wp=3u
xsel0_x start_early col0 sel_open sel0_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel1_x start_early col1 sel_open sel1_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel2_x start_early col2 sel_open sel2_x VDDP VSS anicol_nand3 wn=2u wp=2u
xsel3_x start_early col3 sel_open sel3_x VDDP VSS anicol_nand3 wn=2u wp=2u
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
xren_x start_early sense_q close_n ren_x VDDP VSS anicol_nand3 wn=1.2u wp=1.2u
* REN carries about 200 fF: the preamplifier tails, the OUT holds and the DL dummies of four slices,
* and the DAC core. With a 1.6 um pull-up it crossed half the supply 0.27 ns after the column
* select at fs, 85 C, by when the cell had begun to pull DL. The 2/6 um driver brings it within 0.03 ns.
xren ren_x REN VDDP VSS anicol_inv wn=2u wp=6u
xren_a ren_x ren_a VDDP VSS anicol_inv wn=1.2u wp=2.4u
xren_n ren_a REN_N VDDP VSS anicol_inv wn=4u wp=8u

* SAE is set at the sense tap of a read or compare and held until the start of the next access.
* Its precharge then kicks OUT and OUTR while the loads are on, instead of after REN has fallen,
* when the kicked charge would drain through the conveyors into DL and RL.
xsae_x sense_q sense_t sae_x VDDP VSS anicol_nand2 wn=1u wp=1u
xsae_rst_x start sense_t_n sae_rst_x VDDP VSS anicol_nand2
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

* Restore switches off during every access, from the early tap to the finish tap. The early tap
* falls first after the falling edge, so the later start tap holds the gap open until the finish
* tap ends it, after the write recovery.
xrestore_go start_early_a start_a restore_go VDDP VSS anicol_nand2
xrestore_x restore_go finish_n restore_x VDDP VSS anicol_nand2
xrestore_a restore_x restore_a VDDP VSS anicol_inv
xrestore restore_a RESTORE VDDP VSS anicol_inv wn=0.8u wp=1.6u

* Rail generator window from the rising edge of an access to the sense tap after the falling edge,
* and through the whole cycle of a write, whose equalized pair the rail has to finish lifting. It
* follows the gated clock, so the rail rests in an idle cycle, and the keeper in the rail generator
* holds VCL as it does when the clock stops. The write-cycle flop runs on the free clock, so that
* it clears at the first edge after the write even when no access follows.
xwrite_d write_d_n write_d VDDP VSS anicol_inv
xfwcycle write_d clock_n wcycle wcycle_n VDDP VSS anicol_dff
xvcl_en gclock_n sense_t_n wcycle_n VCL_EN VDDP VSS anicol_nand3 wn=1.2u wp=1.6u

* calibration legs
xcalleg compare_n CALLEG VDDP VSS anicol_inv wn=0.8u wp=1.6u

.ends anicol_control
