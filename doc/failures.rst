Design failures
===============

Each entry gives what failed, where it showed, its cause and the fix. Open entries say so.

Array and write path
--------------------

DL slow to restore at ss
   After a write, DL still stood 22 mV above VCL 6.6 ns later (``benches/blocks/array_write.sp``,
   ss). The 1 um restore switch and 2 um equalizer could not move DL with its eight mux junctions.
   DL and DLB restore switches were widened to 2 um and the DL equalizer to 4 um, which leaves
   0.1 mV.

DL undershoot after a write
   DL went to -0.32 V when CSEL fell after a write (first-cut ``array_write.sp``, tt and ss). The
   channel charge of the 20/0.5 um mux NMOS was dumped onto DL while the write driver was already
   off. WDEN now falls 0.18 to 0.21 ns after CSEL is down, so the driver takes the charge, and the
   mux NMOS is half as wide. The lowest DL is now -8 mV at ss (``array_write``, ``dl_min_mv``).

Half-selected cell flips after a long idle
   With the bitlines and the clamp rail both at 0 V when a wordline rises, one of three
   half-selected cells flips at ss (``array_idle_read.sp``). The restore switches pull the low
   rail onto the cells' high nodes like a write. The clamp rail generator now keeps VCL at the read
   level through a keeper whenever PD is low, so the rail is never at 0 V with the periphery up.

Read path
---------

Latch precharge kicked the data lines
   With SAE falling after the falling clock edge, when the loads are already off, the latch's
   precharge kicked OUT and OUTR up to 1.8 V, and the conveyors drained that charge into DL and RL,
   which then rested 50 to 120 mV above V_CL (``benches/blocks/readpath_read.sp``, tt, 161 mV of DL
   excursion). SAE now stays high until the start of the next access, so the kick lands while the
   loads hold OUT and OUTR.

Restore switches could not pull a line down to VCL
   With its gate at VDDP, an NMOS restore switch has only VDDP - V_CL, about 0.4 V, of drive at the
   clamp level, so a line left above VCL by a read stayed there. The restore switches are
   transmission gates.

Mux gate edges inside the read window
   The 20/0.5 um mux NMOS couples the rising CSEL into BL (about +150 mV) and DL (about +100 mV)
   inside the read window, which left the DL excursion at 100 to 127 mV even with the two fixes
   above (``readpath_read.sp``, tt, ss, ff). Each mux NMOS now has a 7/0.13 um dummy with source and
   drain on its line, gated by the opposite phase, on BL and on DL. The excursion came down to 58
   and 59 mV at tt, 52 and 30 mV at ss and 72 and 85 mV at ff for a stored 1 and a stored 0.

Read loads switched at their gates
   A PMOS load switched at its gate pushed its channel charge into OUT when REN rose. The load
   gates are tied to VSS and the loads are switched by PMOS headers at their sources.

Latch offset and speed
   Minimum-size regenerative devices gave an offset sigma of 19 mV, and a 0.5 um long input pair
   left saturation at a 1.1 V common mode, which gave more than 10 mV. A NAND set-reset latch loaded
   the two sides unequally and added a history-dependent offset of more than 26 mV. The input pair
   is 24/0.13 um, the regenerative NMOS 8/0.5 um in two fingers, and equal inverters drive a NOR
   set-reset latch: sigma 5.2 mV at tt, 4.5 mV at ss and 5.8 mV at ff over 20 samples
   (``readpath_latch.sp``), still above 5 mV at tt and ff.

Half-selected cells drew their current through the clamp rail
   Twelve half-selected cells each sink about 30 uA through the restore switches in a read, which
   the half-scale rail generator could not return. VCL fell to 0.42 to 0.60 V at REN at ss 85 C
   and half-selected cells flipped at tt 85 C. Each bitline now has a follower behind its own
   header (``anicol_hold``), on while a wordline of the slice is up and the column is idle.

Hold followers on between accesses
   The first hold cell's wordline OR had one inverter too many, so the followers ran whenever no
   wordline was up (1.3 mA, VCL at 0.94 V, ``readpath_read``, tt). The inverter was removed.

Hold followers joined BL and BLB
   With one drain node for the two followers of a column, BL and BLB were joined through their
   channels whenever the header was off, and a written 0 left DL at 0.27 V (``readpath_read``, tt).
   Every follower has its own header.

Rail lifted after a write
   Enabling every column's followers in the equalize window lifted VCL by 158 mV, because the idle
   columns had no load. A flag set when a column is selected with WDEN high marks the written
   column, and only its followers run in the recovery.

OUT drained into the data line between reads
   OUT and the latch's input gates exchanged charge with DL through the conveyor, and after a
   written 0 OUT drained into the rail (VCL +112 mV, ``readpath_read``, tt). PMOS drain switches
   gated by REN_N now cut the conveyors from OUT and OUTR between reads.

Conveyor out of saturation at ff
   The larger bleed and the new drain switch left the cell conveyor at -56 mV of Vds - Vdsat at ff
   for a stored 1 (``readpath_conveyor``). Load headers of 12 um, drain switches 12/0.13 um in four
   fingers, loads 2.6/0.3 um and bleeds of 0.8 I_ref give +15 mV. A bleed of a full I_ref did not
   fit.

Slow recovery of DL after a written 1
   The PMOS equalizer is weak between 0.3 and 0.7 V, and VCL sat 65 mV low after a write of 1
   (``readpath_read``, tt). The equalizers are transmission gates and DL has a follower in the
   recovery window.

Latch kickback lost reads at tt
   A latch with a 40/0.5 um input pair in four fingers, a 6/0.13 um tail and 0.25 um regenerative
   devices reached an offset sigma of 2.5 to 3.4 mV at every corner (``readpath_latch``, 8
   samples) and decided in 0.63 ns at ss. In the whole macro the pair's channel charge moved OUT
   and OUTR by about 0.5 V at each SAE edge, up when the latch precharged and down when it fired,
   and the lines started every read from a level that the previous read left. The 0-read signal
   at SAE fell to +1.3 mV and the tt checkerboard read 60 of 128 bits wrong (0 cells lost). A
   16/0.25 um pair still read 2 bits wrong and gave a sigma of 5.4 mV at ff. The first cut's
   latch (24/0.13 um pair, 1/0.13 um tail) reads the tt checkerboard with no error, at a sigma of
   4.65 mV (tt) and 4.85 mV (ff). At 0.13 um a wider pair does not lower the offset, because the
   kit's mismatch gives every device a fixed length error of about 2 nm.

Conveyor bench read the wrong cell state
   Started from an operating point with node sets, the cells of ``readpath_conveyor`` settled in
   the wrong state at three corners. The bench starts from initial conditions, and a flipped cell
   leaves its figure unprinted, so the row fails.

Reference gate drifting between reads
   With the DAC core's legs switched at their drains, the PMOS mirror gate drifted between reads and
   the reference reached 52 % of its value 1.5 ns after REN at tt. Every PMOS is switched at its
   source and the diode is closed through a transmission gate, which holds the gate: 92 % at tt,
   73 % at ss. Switching the NMOS legs at their sources was tried and dropped, because VREFN then
   moved by about 60 mV on every read.

Clamp rail level at REN (open)
   The rail rows (VCL within 10 mV of its level and DL within 5 mV of VCL at REN, on the read after
   a write) were missed at every corner with the half-scale follower and its I_ref/2 sink:
   ``readpath_read`` gave 60.6 mV at ff 85 C, 17.0 mV at sf 0 C and 15.3 mV at ss 85 C for VCL,
   and 10.6, 6.4 and 9.5 mV for DL. Attempts, each in ``readpath_read`` (VCL and DL error at
   ff 85 C, then at sf 0 C where run):

   1. A class-AB sink (10/0.5 um PMOS follower) biased from a tenth-scale chain: 50.3 and
      9.2 mV, 20.9 and 5.8 mV. Its gate bias followed VCL through the gate capacitance and the
      sink hardly turned on; an 8/4 um capacitor on the bias gave 49.8 and 9.6, 14.9 and 6.0 mV.
   2. The sink four times wider (40/0.5 um), toward weak inversion: 38.9 and 8.9 mV. The sink is
      still too weak to return the 100 to 300 fC that a write or a read leaves within one window.
   3. 8 pF of decoupling on VCL took the kick at REN (4.6 mV at ff) but left DL 30 mV from VCL
      and the rail needed more than 90 ns to start, against calibration at 45 ns. Removed.
   4. The written column's followers, left on until RESTORE, pushed about 30 uA a line into the
      rail (VCL 40 to 80 mV high at ff); without them the rail could not lift the equalized pair
      (41 mV low at ff). They now run for a self-timed pulse of about 0.3 ns after CSEL falls.

   The best of these (class-AB output with the 40/0.5 um sink and the lift pulse) gave 34.0 and
   9.05 mV at ff 85 C, 17.8 and 5.74 mV at sf 0 C and 13.7 and 6.34 mV at ss 85 C (schematic). In
   the whole macro, with the control's longer equalizer window, it read the checkerboard with no
   error at tt, ss 0 C, ss 85 C, sf 0 C and fs, but the ff 85 C run stopped at 291 ns with
   "timestep too small" during a write (second CI run of this change). It was withdrawn, the
   half-scale rail with its I_ref/2 sink stands, and the rows stay pending. With VCL an ideal
   source, DL still stood 31 mV below it at REN at ff 85 C, so the data-line rows are out of
   reach of the rail: the read's start kicks DL (the DL
   dummy turning off with REN_N, and the restore switches' channel charge as RESTORE falls) while
   the mux is only half on. A regulated rail (an amplifier driving both outputs, with its own
   stability bench) and a read start that leaves DL alone are the next steps.

   A trace of the design at 30d0410, ff 85 C (a copy of ``readpath_read`` with a meter on the
   rail's output, run ``diag_base_ff85``) showed where the charge comes from. After
   a write, the written column's followers and the DL and DLB followers run with no load from the
   fall of CSEL and WDEN until RESTORE, while the restore switches join the column to the rail, and
   each pushes about 30 uA into VCL. When their headers open, the followers' drain nodes are still
   near VDDP and drain through the followers into the lines for about another nanosecond (5 to
   10 fC a follower). RL floats through the write, is lifted 0.16 V by the reference conveyor's
   drain and joins the rail at RESTORE. In all, about 200 fC land on the rail's 2.2 pF, and VCL
   went from 0.983 to 1.078 V. The rail gives the charge back slowly. Its sink is I_ref/2 at the
   held VREFN (12.5 uA at 0.345 V), its own conveyor still gives 2 to 3 uA at that level, and only
   the keeper runs in the second half of each cycle. The keeper and the active rail agree within
   1 mV, and the equalizers only join the pair. With a read in place of the first write
   (``diag_check_ff85``), VCL stood at its level just before that read and 40 mV above it after
   the read, so a read leaves charge too, and the level the rows compare with (9.9 ns) already
   carries the first read's. Two more parts of the error showed once the write's charge was gone.
   The read's start pulls VCL down by 15 to 25 mV within 0.1 ns of REN at ff, because the column
   and DL dummies turn off at once while the mux NMOS turns on only near the top of CSEL, and the
   reference leg and bleeds started their current while RESTORE still joined DL and RL to the
   rail. And the held VREFN moves from one read to the next while the DAC core settles (0.345 V
   after the first read and 0.377 V after the third at sf 0 C), and the rail's level with it.

   Attempts of this round, each in ``readpath_read`` with VCL and DL error at REN, with the runs and
   their Newton iterations in brackets (25815 for the design at 30d0410 at ff 85 C,
   ``base_ff85``; 26992 at sf 0 C and 26655 at ss 85 C, where it gave 29.8 and 2.6 mV and 27.7 and
   5.9 mV):

   5. Each followed line given a sink of 11 DAC units (a 16 um follower at the rail replica's
      current density), DL and DLB behind the recovery enable and the written column's BL and BLB
      behind a copy of the hold's written flag: 12.1 and 7.5 mV at ff 85 C (``a1_ff85``, 25568),
      31.1 and 3.0 mV at sf 0 C, 43.9 and 6.3 mV at ss 85 C. Ten sinks a slice tripled the gate
      load on VREFN, and the 0-read's signal at SAE fell from 23.6 to 5.6 mV at sf 0 C.
   6. One sink pair a slice for the columns, steered by the flags, every sink held about 0.4 ns
      past RESTORE to take the followers' drain tails, and RL joined to DL in the recovery: 30.1
      and 8.3 mV (``a2_ff85``, 25349). VCL stood within 2 mV of its level just before the access,
      and the read's start gave the rest.
   7. As 6, with the reference leg and bleeds enabled only once RESTORE is low (a NOR of REN_N and
      RESTORE): 12.7 and 4.6 mV at ff 85 C (``a3_ff85``, 25583), 34.6 and 0.5 mV at sf 0 C
      (27028) and 39.0 and 2.6 mV at ss 85 C (27349).
   8. As 7 with a 2/0.5 um PMOS dummy on VCL gated by REN: 3.8 and 17.2 mV (``a4_ff85``, 25733).
      It lifted the rail and left DL behind, and its gate slowed REN by about 30 ps. Rejected.
   9. As 7 with the column restore PMOS halves at 1.3/0.5 um in place of 1/0.13 um, so that their
      holes go back into BL and VCL as CSEL rises: 13.8 and 12.8 mV (``a5_ff85``, 25376), too
      much on the rail's side.
   10. As 7 with those halves at 1/0.5 um and a 0.6/0.5 um PMOS dummy on DL gated by REN: 13.1
       and 5.0 mV (``a6_ff85``, 25685).
   11. As 10 with the halves at 1/0.3 um and the DL dummy at 0.6/0.25 um: 6.1 and 4.1 mV at
       ff 85 C (``a7_ff85``, 25308), 27.5 and 1.2 mV at sf 0 C (``a7_sf0``, 27249) and 33.8 and
       3.4 mV at ss 85 C (``a7_ss85``, 26669), with no read error and no cell lost. In the
       whole macro the ff 85 C checkerboard (``cb_a7_ff85``) stopped at 631 ns with "timestep too
       small", 1.1 ns into a write. The 16 reads before the stop were right, with an excursion of
       96.3 mV, vcl_drop 21.8 mV, dl_offset 2.4 mV and 2.66 ns of access. In ``readpath_read`` at
       ss 85 C the flags on the sink switches had gone 0.3 V above VDDP and 0.08 V below VSS.
   12. As 11 with every flag buffered by two inverters before the sink switches: 6.2 and 4.2 mV
       at ff 85 C (``a8_ff85``, 25288), 29.7 and 1.3 mV at sf 0 C (``a8_sf0``, 27057) and 37.4
       and 3.5 mV at ss 85 C (``a8_ss85``, 26926), with no read error and no cell lost. The
       ff 85 C checkerboard ran to its end (``cb_a8_ff85``, 76999 iterations) with no read error
       and no cell lost: excursion 96.4 mV (122 mV before), vcl_drop 21.9 mV (27.8 mV before),
       dl_offset 2.6 mV (8.1 mV before) and 2.65 ns of access. Kept.

   With attempt 12 the data-line rows are met at the three corners and rail_level at ff 85 C,
   and in the whole macro dl_offset is met at ff 85 C while vcl_drop, which is the read's start
   alone, is not. Once the bench settled its reference before the writes (see "Reference still
   settling in the read-path bench"), rail_level came out at 11.4 mV at ff 85 C and is missed
   there too.
   The bench now also prints the rail just before the access and the held VREFN's move, which
   split the remaining error. At ff 85 C the rail starts 15.8 and 7.5 mV high and the read's
   start takes 13.3 and 13.6 mV, so the row is met by two errors of opposite sign. On the read
   after the first write the rail starts 13.1 mV high at sf 0 C and 2.4 mV high at ss 85 C. On
   the read after the second write it starts 25.3 and 27.8 mV low, with VREFN held 32.4 and
   8.4 mV higher than at the level, and there the active rail does not source (ss 85 C trace,
   ``diag_a7_ss85``), so its own level has moved and not only its charge. The read's start takes
   3 to 10 mV at the slow corners. The recovery sinks' gates load VREFN, and the 0-read's signal
   at SAE fell from 23.6 to 13.2 mV at sf 0 C and from 27.8 to 22.4 mV at ss 85 C (the 1-read's
   rose from 16.2 to 20.9 and from 3.8 to 8.3 mV). The slow corners' rail rows need a held VREFN
   that does not move between reads, or a level taken against the same reference.
   The calibrated sense margin's worst sample fell from 21.7 % (CI run of 629a32c) to 19.7 % in
   the CI run of this design, with 8 of 39 samples below 25 % against 4 of 40.

Rail bias chain slow to start (withdrawn design)
   The class-AB rail's bias chain starts from its ``uic`` value and settles only through its
   I_ref/10 current, about 100 ns at every corner (``readpath_rail_step``). In a copy of the energy
   deck at tt VCL stood at 0.51 V 20 ns after the start and at 0.77 V at 100 ns, against 0.84 V once
   settled. The design was withdrawn (previous entry), and its step bench with it.

Read access at ss and 85 C, latch attempts
   The first cut's latch took 1.79 ns from SAE to Q for a stored 1 at ss 85 C (``readpath_read``).
   Attempts, each judged by SAE to Q, DL's step at SAE and the rail error at REN in
   ``readpath_read`` at ss 85 C:

   1. A 4 um tail with 0.25 um regenerative pairs: 1.20 ns, but 70 % more DL kick, 2.3 times the
      OUT kick and 12 mV more rail error, because the pair draws its gate charge while the drain
      switches still join OUT to DL. Rejected.
   2. A 1.5 um tail and short regenerative pairs without the precharge of the pair's inner nodes:
      one stored 1 misread, because the inner nodes followed the previous read's signal.
   3. As 2 with the inner nodes precharged: 1.43 ns, 0 errors.
   4. As 3 with a 2 um tail and Q driven from the sense inverters: 1.14 ns, rail error 25.0 mV
      (10 mV more). Rejected.
   5. As 3 with Q driven from the sense inverters: 1.24 ns, DL kick -12.1 and +7.0 mV, rail
      error 18.6 mV, 0 errors at tt, ss 85 C, ff 85 C, sf 0 C and sf 85 C. Kept.

   With attempt 5 (and the new clamp rail) the whole-macro checkerboard read the pattern at ss
   85 C in 4.81 ns, and at tt, sf 0 C and fs with no error. At ss 0 C it read 60 bits wrong
   (first CI run of this change): every stored 0 read after a 1 came out as 1, although OUT - OUTR
   was +13 to +14 mV at SAE, so the decision or the new output stage failed to pull Q down there.
   ``readpath_read`` at ss 0 C also misread its stored 0 (signal -0.6 mV at SAE), and two of the
   first four margin samples at fs gave a read error. Attempt 5 was withdrawn and the first cut's
   latch restored, so read_access_hot stays pending. The plan's 4 ns needs a shorter
   clock-to-SAE path as well, since CLK to SAE alone is 3.6 to 4.0 ns at ss 85 C.

Conveyor widened against the bitline excursion
   A stored 1 moves DL by the conveyor's own change of gate-source voltage from the bleed to the
   bleed plus the cell current, 60 to 90 mV in moderate inversion. Doubling both conveyors
   (30/0.5 um) with the rail's replica doubled to keep its density (energy sequence at tt,
   whole macro) cut the 1-read peak-to-peak from 49 to 53 mV to 39 to 45 mV but raised the
   0-read's from 39 to 40 mV to 52 to 54 mV, because the 0-level moved up against VCL. The worst
   read did not improve, and the change was not kept.

Tenth-scale clamp rail too weak
   A sink of I_ref/10 could not take back the charge that each read leaves on the lines. The rail
   generator is a half-scale copy of the conveyor with a sink of I_ref/2.

Control and calibration logic
-----------------------------

Calibration passes that did not follow the replica cells
   The review of the corner runs found the search's passes disagreeing on identical replica cells,
   and the code it returned did not follow the cells. There were four causes. The DAC core drove
   VREFN only while REN was high, so the first pass ran on a rising reference. OUT and OUTR floated
   between reads with the charge that the last decision kicked onto them, which moved the next
   threshold by 12.9 mV towards the last result (``readpath_history`` with the old latch, tt). The
   replica wordlines closed at the sense tap, so the cell side lost its current while the latch
   decided. The FSM took Q0 at the falling edge, before it settled at ss and 85 C. Attempts, each
   with the calibration bench (3.5 ns clock high, schematic) at the corners named:

   1. Core on from the release to DONE, code latches, OUT and OUTR held after each decision, Q0
      taken at the next rising edge, and two passes interleaved one compare a cycle: every pass at
      code 0 at tt, ss 0 C, ss 85 C, sf 0 C and fs 85 C (ff 85 C was stopped unfinished; the
      hold's devices had first been wired with drain and gate swapped). OUT - OUTR moved about
      35 mV towards the reference side within 0.3 ns of SAE in every compare (tt).
   2. REN ending at the sense tap, to hold the signal on OUT and OUTR: still code 0 at ss 0 C and
      85 C, because the drain switches' turn-off and the latch's kick took the 13 mV held signal to
      about 0. Withdrawn.
   3. Replica wordlines up to the close tap: codes 3, 3, 3, 3 at tt, ss 0 C and ff 85 C, and 3, 5,
      3, 5 at ss 85 C, where VREFN settles with a time constant of about 10 ns and the interleaved
      passes moved the code every cycle. A 10/2 um capacitor on RL (3, 7, 3, 7 at ss 0 C) and a
      preamplifier ahead of the latch (a tt run stopped with "timestep too small") were tried beside
      it and dropped.
   4. Passes bit by bit together, one cycle without a compare between bits: 3, 3, 3, 3 at tt, ss 0
      C, sf 0 C and fs 85 C, 2, 2, 2, 2 at ff 85 C, and 3, 5, 5, 5 at ss 85 C, where the first
      compare after the bit change still saw VREFN 4 mV above its level.
   5. Two such cycles (calibration 31 cycles): in the checkerboards the passes agree within one
      code at all six conditions, Q0 settles 4.4 ns or more before the edge that takes it, and the
      calibration bench at ss 0 C with the clock high 3.5 ns gives 4, 4, 4, 4. DL at REN then stood
      5.85 mV below VCL at fs 85 C, against the dl_offset row's 5 mV (next entry). Kept, with the
      fix of the next entry.

   The latch's output pair was also given 1.5 um precharge devices, since at ss 0 C the 0.5 um ones
   left 3.0 mV of history between a 0 and a 1 (``readpath_history``); it is now 0.39 mV there (CI
   rehearsal of d08e378).

Data line at REN after the calibration repair
   With the repair above, DL stood 5.85 mV below VCL at REN in the first read after the writes at
   fs 85 C (checkerboard; dl_offset, limit 5 mV, met before the repair). The DAC core's enable gate
   and code latches and the four latches' input holds had put about 13 um of gate on REN, whose
   driver is 0.8/1.6 um, so REN crossed half the supply later, after the cell had begun to pull DL.
   In the first ns of a read DL swings by several mV as the mux, the data lines' dummies and the
   cell act on it, and these swings hardly change with REN's load, so the figure follows the time
   at which REN crosses: at fs it must cross early, before the cell's pull, and at ss and 0 C not so
   early that it meets the PMOS dummy's kick. Attempts, first with ``readpath_read`` at fs 85 C
   (data_line_at_ren: 6.56 mV before the repair and 7.65 mV with it; the row itself is judged at
   sf, ff and ss 85 C), then with the six checkerboards (dl_offset at tt, ss 0 C, sf 0 C, ff 85 C,
   fs 85 C and ss 85 C):

   1. REN_N given back the load of the core's former headers, an 11 um PMOS gate: the fs 85 C
      checkerboard moved only from 6.05 to 5.85 mV.
   2. The latches' hold gate on REN_N in place of REN: 6.14 mV.
   3. As 2, with the core's enable taken from REN_N and a dummy on REN equal to the core's former
      gates on it: 5.63 mV.
   4. As 3 without the dummy, so that REN carries only the data lines' PMOS dummies: 3.70 mV, and
      1.91 mV at ff 85 C (4.99 mV with the repair).
   5. Attempt 4 in the checkerboards: 4.93, 6.91, 5.16, 4.41, 4.17 and 4.41 mV. The early REN met
      the PMOS dummy's kick at ss and sf. Withdrawn.
   6. Attempt 3 in the checkerboards: ss 0 C 5.26, sf 4.33, ff 2.10, fs 2.34 and ss 85 C 3.11 mV
      (the tt run was stopped). REN crossed at 1.001 ns after the edge at ss, where DL fell by about
      0.55 mV a picosecond.
   7. As 6 with the dummy at 1.6 times the former gates (7.2 um NMOS, 3.8 um PMOS): ss 0 C 4.44,
      sf 3.63, ff 2.26, fs 3.71 and ss 85 C 2.37 mV; REN crossed 12 ps later at ss and 8 ps later
      at fs. The tt run stopped with "timestep too small" at 542.0 ns, 2 ns into the first read,
      where the step fell from the 0.1 ns limit to 1.25e-22 s with no recorded cause, and one
      margin sample (ff 4) stopped the same way in the calibration at 176.5 ns.
   8. The dummy at 1.5 times the former gates (6.9 um NMOS, 3.6 um PMOS): tt 2.22, ss 0 C 4.98,
      sf 3.76, ff 2.09, fs 3.54 and ss 85 C 2.42 mV, with every checkerboard at its end. REN crossed
      within 1 ps of attempt 7 at ss and fs, yet ss came out 0.54 mV higher, so the figure there
      also moves with the numerics of the run, and 4.98 mV leaves 0.02 mV to the limit. Kept.

   The row stays met at every corner, but only just at ss 0 C. The cause behind all eight
   attempts is that the figure samples a DL that is still swinging by several mV; a structure that
   settles DL before REN, rather than a REN time that falls between the swings, is the lasting fix,
   and none was tried here.

Measures reported as failed
   ``ngspice -b`` runs the analysis a second time after a ``.control`` block that does not end in
   ``quit``, and that pass reports every ``.meas ... param=`` as failed. Every deck's control block
   ends with ``quit``.

FSM model missing without an error
   With no built ``.vvp`` file, d_cosim prints only a message and its outputs stay low. The wrapper
   names the model through ``$ROOT``, which signoff replaces, and the run fails on the message.

REN glitch between a read and a write
   The first control version decoded after its flops, so the first delay tap (0.41 ns) rose before
   the decoded read enable settled (0.44 ns). The decode now sits ahead of the flops and the first
   tap comes after clock-to-Q.

Clock edge read as X
   With ``in_low`` below ``in_high`` in the FSM's input bridge, a slow CLK edge reached Verilog as 1
   to X, which counts as a falling edge. Both thresholds are at VDD/2.

Control nets named like the pins
   ngspice ignores case, so control nets named ``cs``, ``we``, ``cal``, ``a0`` and ``a1`` were the
   pins CS, WE, CAL, A0 and A1, and the new flops' outputs drove the pins (``logic_control.sp``, tt
   and ss). Internal names end in ``_q``.

Decode settled after the start tap at ss
   With the flops on the pins, the access enable dipped on a write-to-compare cycle and WL0
   glitched while WL1 was read, because clock-to-Q was 0.46 to 0.57 ns and the decode four gates
   deep. The flops take the inverted clock, the decode is flatter, and the start tap is later.

Write enable released before the column select
   In the first sizing WDEN fell 0.45 ns before CSEL was down at ss, because a weak NAND3 and pass
   gate drove 0.8 pF. The gate, pass gate and driver are stronger and the release tap is later.

First read after a burst of writes
   Without the clock stops, the first read after writes failed (2 bits at tt, 4 at ss 0 C), because
   VCL fell from 0.71 V to 0.33 V during each write wordline and had not recovered by the read. The
   write wordline was then closed about 1 ns after it opened. Since the idle-column followers carry
   the half-selected cells' current, the rail no longer sags during a write wordline, and the short
   window was dropped again (next entry).

Writes lost at sf and ss 0 C
   With the write wordline closed about 1 ns after it opened, the checkerboard lost 64 written cells
   at sf and 4 at ss 0 C (CI run): every lost cell was a written 1, whose bitline the driver had
   taken from the clamp level only to about 0.2 V when the wordline closed (sf, 1.1 ns to reach
   0.1 V). The block write bench (``array_write``) had passed at every corner with its own, longer
   window. A write's wordline now ends at the sense tap, as a read's does, and both runs read the
   pattern with no error and no lost cell (checkerboard, sf and ss at 0 C, schematic, 1474 s and
   1405 s of one-thread CPU).

Equalizer pulse too short after a write
   After a write EQ_N dipped only to 0.50 V for about 0.15 ns, and RESTORE then joined DL, still
   near 50 mV, to the clamp rail. Each write pulled VCL down by about 100 mV (0.874 to 0.768 V at
   tt), and the first read after two writes read two bits of a stored 0 as 1 (energy run, tt). The
   finish delay is three times longer, EQ_N now reaches 0 V, and the energy run reads every bit
   right at tt.

Equalizer on before the write driver was off
   The equalizer pulse started at the release tap, as the end of WDEN did, and its path was the
   faster one. EQ_N fell 78 ps before WDEN at ss 0 C, 49 ps at tt and 37 ps at ff 85 C
   (``logic_control``, both at VDD/2), so on every write the equalizer briefly shorted DL to DLB
   while the driver still held them apart. The equalizer's middle inverter is now a NOR of the pulse
   and WDEN, so EQ_N can fall only once WDEN is low. The NOR has a wide PMOS (2.4 um) and the WDEN
   driver twice the pull-down (1.6 um), so that the slow tail of WDEN does not eat the window. The
   finish tap is unchanged, so the cycle is not longer. In ``logic_control``, with the gap from
   WDEN's fall to EQ_N's fall and the equalizer window (EQ_N below VDD/2):

   ========== ========== ========== ============== ============== ===========
   Corner     Gap before Gap after  Window before  Window after   Iterations
   ========== ========== ========== ============== ============== ===========
   tt 27 C    -49 ps     +188 ps    0.66 ns        0.50 ns        5571, 5581
   ss 0 C     -78 ps     +304 ps    0.86 ns        0.60 ns        5542, 5449
   ff 85 C    -37 ps     +135 ps    0.61 ns        0.51 ns        5506, 5533
   ========== ========== ========== ============== ============== ===========

   EQ_N starts to fall (90 %) 26, 61 and 1 ps after WDEN is down to 10 % at tt, ss and ff. WDEN
   still falls 0.41 ns (tt) and 0.51 ns (ss) after CSEL is down. The runs are ``control_base_tt27``,
   ``control_base_ss0`` and ``control_eq2_*`` (the earlier iterations from
   copies of the first two with ``rusage``, and ff 85 C before the change from such a copy,
   ``scratch_ctl_base_ff85``). The window is shorter than before, but the DL recovery followers of
   each slice start at WDEN's own fall and do not depend on it. The whole-macro checkerboard at
   ss 0 C with the new control read every bit right with no cell lost (19 calibration cycles, access
   4.81 ns, excursion 104.3 mV, VCL drop 13.0 mV, DL offset 7.6 mV, 63179 iterations,
   ``cb_eq_ss0``), against 103, 13.1 and 7.2 mV in the last helper run of the old control. The
   energy bench also reads every bit right with it at tt (5.879 pJ a read, as without the change)
   and at ss 0 C (``energy_final_*``).

Reference not settled under the trim override
   With TRIM_OVR high the FSM ran one settling compare before DONE. The DAC core drives VREFN
   only while REN is high, so that compare lifted VREFN from 0.04 V only to 0.25 V at tt against
   0.41 V settled, and VREFN at the SAE of the first four reads was 0.340, 0.383, 0.399 and
   0.404 V (energy sequence, tt). At ss 0 C the first read of a 0 read wrong. The FSM now runs four
   settling compares under the override before DONE_RAW rises, after reset release and after
   every change of TRIM or TRIM_OVR seen in READY. DONE comes 6 clock edges after the release
   instead of 3 (``logic_fsm``, tt), the search without the override still takes 19, and the
   energy sequence now waits 7 cycles before its first access. In the energy bench, with VREFN
   taken at the SAE of the first and the eighth read and slice 1's OUT - OUTR for the first read
   (a stored 0):

   ========== ============ ============ ============ ========= ====== =====================
   Corner     FSM          VREFN first  VREFN eighth Signal    Errors Run
   ========== ============ ============ ============ ========= ====== =====================
   ss 0 C     one compare  0.324 V      0.442 V      -2.8 mV   2      ``energy_base_ss0``
   ss 0 C     four         0.436 V      0.442 V      +20.2 mV  0      ``energy_fix3_ss0``
   ss 0 C     four, EQ_N   0.436 V      0.442 V      +20.9 mV  0      ``energy_final_ss0``
   tt 27 C    four, EQ_N   0.403 V      0.406 V      +33.9 mV  0      ``energy_final_tt27``
   ========== ============ ============ ============ ========= ====== =====================

   The last two runs also carry the equalizer change of the entry above (EQ_N).

   The three extra compares cost 4 % more Newton iterations at ss (13930 against 13363).

   The write recovery's sinks, added later, load VREFN. In the energy bench at ss 0 C with them
   (run ``energy_ss0`` of this design) the first SAE sees 88.7 % of the settled VREFN against
   98.5 % before, and the first 0 read gives +8.0 mV at SAE against +20.9 mV, still with no error.

Read energy over its limit (open, five attempts)
   The read costs 6.01 pJ at tt against 5 pJ (energy run on the design before these changes). The
   hold followers take 1.7 pJ (0.28 pC a slice while the wordline is up, 0.08 pC after it, because
   the any-wordline gate falls about 0.5 ns late), the control 2.2 pJ (CSEL drivers 0.61, the
   REN_N driver with its 0.32 pF of drain switches and headers 0.46, the timing chain 0.40), the
   latch 1.05 pJ and the conveyor current 0.64 pJ. Attempts, energy run at tt unless said:

   1. The longer equalizer window (above): 5.999 pJ, 0 errors.
   2. The BLB mux halves, which serve writes only, at 4/0.13 um: 5.929 pJ with attempt 1.
   3. A 7/11 um CSEL inverter: CSEL led CSEL_N by 37 to 40 ps at ss 0 C and DL stood 6.1 mV
      from VCL at REN. Rejected.
   4. A 4/2 um pass gate with the 10/16 um inverter: CSEL lagged by 8 to 12 ps at ss 0 C.
   5. NAND3 2/2 um, pass gate 4/2 um and inverter 7/11 um, with 1 and 2: 5.805 pJ, 0 errors, and
      CSEL and CSEL_N within 5 ps at ss 0 C. Kept.

   The control alone cannot reach 5 pJ. The next targets are the hold's tail after the wordline,
   the latch and the conveyor switches' REN_N load.

   The equalizer's wait for WDEN and the FSM's settling compares left it at 5.88 pJ, and the write
   recovery's sinks (see "Clamp rail level at REN") raised it to 6.08 pJ at tt with 0 errors
   (energy run of the design as committed: control 2.10, slices 3.60, DAC and rail 0.21, rows
   0.15 pJ).

Benches
-------

Margin current points on another mismatch draw
   After the transient the margin bench rebuilds its netlist as the array alone through ``.if``
   and a reset. ngspice draws mismatch for the devices of both branches of a ``.if``, so the
   reset gave every one of the 438 array devices new values. The array now comes before the
   ``.if`` and takes the first draws in either netlist, and all 1752 values match after the reset.

Margin links stopped the transient
   One-ohm links between the array and the slice stopped a margin run at 126.85 ns (tt, seed 2)
   under trapezoidal integration. The links are gone and the current points use the rebuilt
   netlist.

Figure code returned defaults
   An empty read list gave 0 errors, a Q that never settled 0 ns, and a NaN passed. Each now raises,
   and four deliberate slips in the figure code are applied by the tests to a copy of the project,
   where the suite must fail.

Block benches stopped at the crossings (pd_n)
   Once the DAC core carried REN's fixed load, ``array_write`` stopped again at its start, at
   2.35 ns at tt and 1.30 ns at sf ("timestep too small" at pd_n, CI rehearsal of d08e378), under
   the 1 Tohm shunt below. A 100 Gohm shunt carries all five corners (``signoff sim`` runs). The
   earlier history of the same stop follows.
   In the crossing runs ``readpath_read`` failed its operating point at ss, 1.32 V, 0 C (gmin and
   source stepping failed, then "timestep too small" at node pd_n), so no figure came out. With
   a 1 Tohm shunt on every node (``rshunt``) dynamic gmin stepping carries it, and the run reads
   both cells right with no cell lost. ``array_write`` stopped the same way at 0.62 ns at ff,
   1.08 V, 85 C (node pd_n) in a second crossing run, after an earlier one at the same crossing
   had ended. With the same shunts it ends there and at the five corners with no write error.
   On the design as committed (half-scale rail) ``array_write`` still stopped at 0.68 ns at slow,
   1.32 V, 0 C and ``array_halfsel`` at 0.38 ns at fast, 1.08 V, 85 C, both at pd_n, each within
   0.4 ns of its first switching event after the operating point (``aw_base_ss132_0`` and
   ``hs_base_ff108_85``). The first read of ``array_write`` now starts at
   2.3 ns instead of 0.3 ns, and REN in ``array_halfsel`` falls at 0.9 ns instead of 0.2 ns, still
   ahead of its first write at 1.3 ns. Both crossing runs now end, as do ``array_write`` at ff,
   1.08 V, 85 C and ``array_halfsel`` at ss, 1.32 V, 0 C:

   ============================ ====== ====== ===== ========== ===========
   Run                          Writes Reads  Flips DL min     Iterations
   ============================ ====== ====== ===== ========== ===========
   array_write ss 1.32 V 0 C    0      0      0     -31.1 mV   4468
   array_write ff 1.08 V 85 C   0      0      0     -22.2 mV   3999
   array_write tt 27 C          0      0      0     -28.3 mV   4119
   array_write ss 0 C           0      0      0     -31.7 mV   3394
   array_write ff 85 C          0      0      0     -26.9 mV   4201
   array_write sf 0 C           0      0      0     -26.3 mV   4105
   array_write fs 85 C          0      0      0     -28.7 mV   4237
   array_halfsel ff 1.08 V 85 C 0             0                2714
   array_halfsel ss 1.32 V 0 C  0             0                2825
   array_halfsel tt 27 C        0             0                3019
   array_halfsel ss 0 C         0             0                2756
   array_halfsel ff 85 C        0             0                2709
   array_halfsel sf 0 C         0             0                2491
   array_halfsel fs 85 C        0             0                2772
   ============================ ====== ====== ===== ========== ===========

   The runs are named ``aw_`` and ``hs_`` with their corner, and every row of
   ``array_write`` is met in them. Both benches also end at the other two crossings (ss 85 C and
   ff 0 C) with no error or flip. At tt, the old and new ``array_write``
   decks give the same figures (write times, DL minimum, rail and read signal within 1 mV) in
   4152 and 4119 iterations. In ``array_halfsel`` at tt the rail at the first wordline is 18 mV
   lower with the later REN (823 against 841 mV) and the half-selected bitline dips 10 mV further
   (722 against 732 mV), so the check is no weaker (2971 and 3019 iterations).

Reference still settling in the read-path bench
   ``readpath_read`` read once before its first write, and took the rail's level at 9.9 ns. The
   held VREFN settles only while REN is high, so the level came from a reference still 8 to 32 mV
   from where the later reads held it, and at ss 0 C the stored 0 read right after its write came
   out as 1 (-1.2 mV at SAE, found by a helper in the design before this change too). In the
   macro, the calibration's compares settle VREFN before any read. The bench now reads four
   times before the first write and takes the level after them. At ss 0 C the stored 0 then
   gives +10.6 mV at SAE and reads right (``rr8_ss0``). The rail rows come out at 11.4 mV at
   ff 85 C, 28.6 mV at sf 0 C and 48.1 mV at ss 85 C, with DL within 4.1, 1.4 and 3.5 mV of VCL
   (``rr8_ff85``, ``rr8_sf0``, ``rr8_ss85``). At the slow corners VCL stands 24 to 41 mV under
   its level before the read after the second write, a write of 1 over 0, and at ss 0 C VREFN is
   held 31 mV higher there. Open, with the rail rows.

Reference still settling in the write bench
   ``array_write`` set its reference and rail with two reads before its writes. In the CI run of
   the change that added the write recovery's sinks, whose gates load VREFN, its read after the
   writes at ss 0 C gave -5.7 mV at SAE for a stored 0 and read 1 (6.8 mV before that change),
   with the rail 200 mV below its value at 20 ns. The bench now reads six times before the first
   write, as the calibration's compares settle VREFN in the macro, and reads right at the five
   corners: +12.4 mV at ss 0 C, +22.3 to +53.4 mV elsewhere (runs ``aw6_*``). The rail's start from
   the operating point is still slow at ss 0 C (166 mV of sag, printed and not bounded).

Half-select bench stopped at ss, 1.32 V, 0 C
   ``array_halfsel`` stopped at 0.62 ns (node ``pd_n``) under trapezoidal integration. The deck
   holds its steps to 50 ps.

Whole macro
-----------

Bitline excursion in the whole macro (open, six attempts)
   With the clamp at the conveyor's I_ref level the checkerboard moved DL by 97 to 124 mV between
   REN and SAE (helper and final runs). A stored 1 takes DL from VCL to the conveyor's level at the
   bleed plus the cell current (about 3 I_ref), 60 to 90 mV in moderate inversion, while a stored 0
   (the bleed alone, 0.8 I_ref) hardly moves it. The rail adds its own error on top, because it
   rests high after writes and sags at the start of every read while DL is still joined to it.

   Attempts, judged first in ``readpath_read`` at ff 85 C and ss 85 C and the best in the
   checkerboard at fs 85 C (runs named by their folders):

   1. Both conveyors doubled (see "Conveyor widened against the bitline excursion"). Not kept.
   2. The clamp at the decision level. The rail's sink is nine DAC units, so VCL sits where the
      conveyor passes 1.8 I_ref, the current on RL, 36 mV below the old level at ff 85 C. The
      keeper keeps the rail's density (I_ref/200 in a 0.15/1.8 um follower), and the hold
      followers are 9 um wide, so they still take about half a cell current at VCL (35 uA at
      ff 85 C). In ``readpath_vcl`` at tt the rail's level moved from 12 mV above RL at 1.8 I_ref
      to 18 mV below it (``base_vcl_tt``, ``a9_vcl_tt``), and the keeper still holds VCL about
      10 mV under the rail's level. It was the best attempt but was withdrawn, because the
      ff 85 C checkerboard stopped (below).
   3. The clamp at the geometric mean of the two final currents (eight units, followers 10 um).
      VCL came out only 7 mV above attempt 2 and the excursion 1 to 5 mV larger. Not taken
      further.
   4. PMOS dummies of half the drain switches' gate area on the conveyors' drains, gated by a
      local REN, against the drain switches' charge at REN (a copy of the ``readpath_read`` deck
      with attempt 2, ``diag_cddummy_ff85``). The 0-read's dip did not change (lowest DL 0.986 V
      against 0.987 V), and the excursion was 44.6 and 99.9 mV at ff 85 C. Removed. We also ran
      the copy without the DL dummy that turns off with REN_N (``diag_nodummy_ff85``): DL started
      7 mV above VCL and the excursion rose to 58.7 and 115.8 mV, so that dummy stays.
   5. Bleeds of ten units (I_ref) with attempt 2, loads unchanged. The conveyor kept +3.4 mV of
      saturation margin at ff 85 C (``b10_conv_ff85``), but the excursion grew to 59.0 and
      103.9 mV (``b10_rr_ff85``). Withdrawn before resizing the loads.
   6. A full-scale rail at the decision level (15/0.5 um replica, 2.2/0.3 um load, eighteen
      units). It helped the block bench a little but gave 105.3 mV in the fs 85 C checkerboard,
      against 102.5 mV for attempt 2, at twice the rail current. Withdrawn.

   ``readpath_read`` gives the excursion and the signal at SAE for the stored 0 and the stored 1
   of the reads after the writes:

   ================  ========  =============  =============  ===============
   Design            Corner    DL excursion   Signal at SAE  Run folder
                               0 / 1 (mV)     0 / 1 (mV)
   ================  ========  =============  =============  ===============
   clamp at I_ref    ff 85 C   68.9 / 125.5   +59.8 / -48.4  ``base_rr_ff85``
   clamp at I_ref    ss 85 C   36.0 / 53.3    +27.8 / -3.8   ``base_rr_ss85``
   clamp at I_ref    ss 0 C    8.1 / 56.2     -0.7 / -15.3   ``base_rr_ss0``
   attempt 2         ff 85 C   46.2 / 100.2   +57.4 / -57.4  ``a9_rr_ff85``
   attempt 2         ss 85 C   23.8 / 43.1    +24.2 / -13.9  ``a9_rr_ss85``
   attempt 2         ss 0 C    11.2 / 51.4    -1.1 / -25.7   ``a9_rr_ss0``
   attempt 3         ff 85 C   50.9 / 102.6   +57.8 / -56.1  ``a8_rr_ff85``
   attempt 3         ss 85 C   26.1 / 44.2    +24.6 / -12.3  ``a8_rr_ss85``
   attempt 6         ff 85 C   36.7 / 98.1    +56.9 / -57.7  ``a18_rr_ff85``
   attempt 6         ss 85 C   22.1 / 43.0    +24.0 / -13.8  ``a18_rr_ss85``
   ================  ========  =============  =============  ===============

   In this bench VCL stands 45 to 80 mV above its level at REN at ff 85 C in every design, which
   sets most of the 1-read's figure there. Note that the stored 0 at ss 0 C reads wrong in this
   bench with the old clamp as well as with attempt 2 (VCL 29 mV below its level at REN), a fault
   of the bench's start (see "Reference still settling in the read-path bench"). Every
   design read all bits right at ff and ss 85 C, with no cell lost. The conveyor's saturation
   margin at ff 85 C is +15.0 mV (``readpath_conveyor``, ``a9_conv_ff85``), as before, since that
   bench has no rail.

   The checkerboard runs that ended, each with 0 read errors and 0 cells lost (the old clamp's run
   ``cb_fs85``, the others in ``a9_cb_fs85``, ``a9_cb_ss0``, ``a18_cb_fs85`` and
   ``a18_cb_ss0``):

   ========================  =========  ========  =========  ======  ======  ======  ==========
   Design, corner            Excursion  vcl_drop  dl_offset  0 at    1 at    Access  Newton
                             (mV)       (mV)      (mV)       SAE     SAE     (ns)    iterations
                                                             (mV)    (mV)
   ========================  =========  ========  =========  ======  ======  ======  ==========
   clamp at I_ref, fs 85 C   123.7      29.1      8.88       +34.6   -74.1   3.086   74037
   attempt 2, fs 85 C        102.5      29.8      9.36       +28.4   -85.9   3.098   74464
   attempt 2, ss 0 C         84.7       15.8      7.71       +12.9   -37.1   4.818   62967
   attempt 6, fs 85 C        105.3      31.3      9.16       +31.6   -82.6   3.085   75528
   attempt 6, ss 0 C         88.0       16.1      7.19       +13.3   -37.0   4.818   63191
   ========================  =========  ========  =========  ======  ======  ======  ==========

   With attempt 2 at fs 85 C (``a9_cb_fs85``) the steady reads move DL by 61 to 69 mV for a 1 and
   63 to 67 mV for a 0, which first dips about 35 mV with the rail and then ends 25 to 30 mV above
   its start. The worst reads are the first after each burst of writes (420 and 740 ns), 102 mV for
   a stored 1. With the old clamp the same three figures were 90 to 97, 40 to 46 and 124 mV. During
   the writes VCL rests at 1.013 V against 0.97 V between reads, and the rail's sink cannot bring
   it down before the read. At the start of every read VCL also sags by 120 to 130 mV, while the
   half-selected cells of the idle columns pull their bitlines, which the restore switches hold on
   the rail, about 180 mV down. At ss 0 C (``a9_cb_ss0``) the pattern is the same: steady reads of
   a 1 move DL by 64 to 70 mV and of a 0 by 32 to 34 mV, and the first 1-reads after the writes by
   84 to 85 mV.

   At ff 85 C the checkerboard with attempt 2 stopped at 651 ns with "timestep too small", about
   1 ns after the clock edge of a write (``a9_cb_ff85``, 53992 Newton iterations). Two variants with
   other keepers (the old 0.15/1.2 um follower over seven or twelve sink devices, ``k7_cb_ff85``
   and ``ok_cb_ff85``) both stopped at 591 ns, again at the start of a write, so the keeper is not
   the cause. The old clamp runs this corner to its end (122 mV in the helper runs). The rail and
   the hold followers went back to the I_ref level and the row stays open. The nine-unit clamp is
   worth taking up again once the ff 85 C run ends. What is left of the row beyond it is the rail's
   rest level after writes and its sag at the start of a read.

   The write recovery's sinks (see "Clamp rail level at REN") took away most of the rail's rest
   error after writes. With them and the clamp at the I_ref level, the checkerboards of the
   design as committed give 85.3 mV at tt, 82.0 mV at ss 0 C, 81.4 mV at sf 0 C, 96.4 mV at
   ff 85 C, 93.0 mV at fs 85 C and 81.0 mV at ss 85 C, each with no read error and no cell lost
   (runs ``checkerboard_*`` of this design). The row stays open.

Cells flipped during the margin bench's current points at sf
   The first margin bench held BL and BLB of every column at the rail while one wordline at a time
   was high, so both sides of a cell saw a read disturb at once, which a read never does. At sf
   three of eight samples came out at -100 to -231 %. The current points are now operating points
   after the transient, on the array alone, with BL at the clamp level and BLB floating.

Read access at ss and 85 C (open)
   The worst read takes 5.22 ns from the clock edge to Q at ss, 1.08 V, 85 C (limit 5 ns, final
   run). CLK to SAE is 3.6 to 4.0 ns there and the first cut's latch decides in about 1.2 ns. The
   latch attempts are recorded above.

Simulation
----------

Runs that stopped with "timestep too small"
   About half of the first cut's whole-macro runs stopped: mid-run, where one long step crossed the
   control's delay chain while it switched, and at the ``uic`` start. With trapezoidal integration,
   reltol 5e-4 and a 0.1 ns step limit the mid-run stops went, but the start still stopped at ss
   0 C at 1.37 to 1.54 ns. At t = 0 every wordline driver had its input at 0 V, so all 16 rows
   opened onto bitlines at 0 V and pulled stored cells to mid-rail, and the FSM's output bridges
   drove mid-rail levels. The initial conditions now also set the periphery (wordline drivers,
   reset and clamps, the synchroniser, every control flop, the SAE latch and the write enables),
   and the FSM's bridges read low until the model sets them.

Whole-macro run far slower than planned
   A five-cycle run of the whole macro took 736 s of CPU at tt, about 100 s a cycle against the
   15 to 30 s of the plan. ngspice cuts trtol to 1 when XSPICE devices are present, and the default
   sparse solver is slow at this size. ``xtrtol=7`` and the KLU solver bring it to about a fifth.

Operating point with the cells' initial conditions
   At ss the transient's operating point, with 512 cell conditions, failed to converge under every
   tolerance tried (``reltol`` 2e-4 and 1e-4, more DC iterations, gmin steps). The whole-macro runs
   start from their initial conditions (``uic``) and let the reset cycles settle the periphery.

Timestep too small after a quiet stretch
   With ngspice's default largest step (10 ns here), the first clock edge after a quiet stretch ran
   into a step far too long and the step collapsed (tt checkerboard at 31.5 ns). The whole-macro
   runs hold their steps to 1 ns. The energy run, which has no cell conditions, starts from its
   operating point, because a cold start from 0 V everywhere failed at 0.24 ns.

Cell snapshot file grew with the output step
   The checkerboard resampled every cell node with ``linearize``, which uses the transient's output
   step. With that step at 10 ps for the start-up, ``cells.dat`` was 423 MB a run and 2.5 GB over
   the six runs (CI run). The deck now measures each cell at the snapshot times alone (27 kB a run),
   and a measurement that fails leaves a line without a value, which the figure code refuses.

Time reversal in the FSM model
   ngspice sometimes steps back a few picoseconds after it has handed the FSM model a clock edge,
   and Icarus, which cannot go back, reported a time-reversal error that voids the run. The model's
   time precision is 100 ps, so a step back inside one of its ticks is harmless.

Timestep too small after an FSM output
   When the FSM model produces an output that lies more than the model's delay behind ngspice's
   time, d_cosim cuts the step back to a breakpoint just after the last accepted point, and the
   step collapsed ("timestep too small", no recorded cause) at several corners. The model's delay is
   500 ps, well inside the half cycle that the FSM has before the next rising edge.

Margin run stopped at its start (open)
   In the CI run of the design with the write recovery's sinks, the margin bench's ff sample 6
   stopped 0.8 ns after its ``uic`` start with "timestep too small", a step of 1.25e-22 s and no
   recorded cause, and gave no value. The other 39 samples ended. The same signature stopped the ff
   85 C checkerboard about 1 ns into a write with several clamp variants (see "Bitline excursion in
   the whole macro"). With no recorded cause, no node failed to converge: the step control cut the
   step again and again. A later FSM model delay (1 ns against 500 ps) stopped it at the same time,
   so the FSM's output timing is not the cause. Each of three small edits to the sample's deck
   carried it past the stop: the PMOS dummy on DL left out, the reference legs enabled by REN again,
   or RESTORE used in place of its late copy. So the stop sits on a knife-edge of the trapezoidal
   step control rather than in one part of the circuit. Gear integration carried the sample to its
   end (27,399 Newton iterations) but costs 35 % more iterations than trapezoidal on sample 5
   (27,146 against 20,102). With Gear for the margin bench alone, all 40 samples ran again (22,500
   to 26,000 iterations a sample), and then the ff sample 3 stopped at 176.5 ns with the same
   signature. The change only moved the stop, so it was not kept. Not fixed.

