Design failures
===============

Each note gives what failed, its cause and its fix. A series of attempts takes one line each.
Figures are from the schematic. The commit beside a title is the one that recorded the note, and
its figures come from runs of the design as it stood then. Notes marked "second pass" come from
block and whole-macro runs of the design in the commit that adds them. Open
entries say so and stand in ``signoff/pending``.

Array and write path
--------------------

DL slow to restore at ss (first cut, 3c3b200)
   DL stood 22 mV above VCL 6.6 ns after a write (``array_write``, ss). The 1 um restore switch
   and 2 um equalizer were too weak for DL's eight mux junctions. DL and DLB restore switches are
   2 um and the DL equalizer 4 um.

DL undershoot after a write (first cut, 3c3b200)
   DL fell to -0.32 V when CSEL fell after a write, because the mux NMOS dumped its channel charge
   on DL with the driver already off. WDEN now ends after CSEL is down and the mux NMOS is half as
   wide. The lowest DL is held by the project's row ``write_dl_undershoot``.

Half-selected cell flips after a long idle (3c3b200)
   With the bitlines and the rail at 0 V when a wordline rose, a half-selected cell flipped at ss
   (``array_idle_read``). A keeper in the rail generator holds VCL whenever PD is low.

Half-selected cells drew their current through the clamp rail (671ba30)
   Twelve half-selected cells each sank about 30 uA through the restore switches in every access.
   VCL fell to 0.42 to 0.60 V at ss 85 C and cells flipped at tt 85 C. The first repair gave each
   bitline a follower from VDDP, then written-column flags and bitline sinks. Those patches cost
   1.46 pJ a read and moved the rail after writes (see below), and the second pass removes the cause
   with divided wordlines.

Writes lost at sf and ss 0 C (3f52462)
   With the write wordline closed about 1 ns after it opened, 64 written 1s were lost at sf. The
   driver had taken BL only to about 0.2 V by then. A write's wordline ends at the sense tap, as a
   read's does.

DL low at REN of the first read after a write, ss 0 C (second pass)
   In the CI rehearsal of a055cae the first read after the checkerboard's writes found DL 6.3 mV
   below VCL at REN at ss 0 C (``dl_offset``, at most 5 mV), while every other read stood within
   2.3 mV. The write recovery ends at the finish tap with the written pair still about 90 mV from
   the rail at that corner, and from there the 2 um restore pair has to take DL the rest of the
   way before the next REN. ``readpath_read`` at ss 0 C gave 7.6 mV; with the DL pair doubled to
   4 um it gives 4.5 mV, and at 8 um 4.5 mV again, so the remainder is not the pair's strength.
   The DL pair is 4 um, DLB's stays at 2 um.

DL moving before REN at the fast corners (second pass)
   The CI rehearsal of e53034a met ``dl_offset`` at tt, ss and sf (1.95 to 4.51 mV) and missed it
   at ff (7.27 mV) and fs (10.07 mV), in every read of a stored 1. REN drives about 200 fF (four
   preamplifier tails, OUT holds and DL dummies, and the DAC core) from a 0.8/1.6 um inverter, so at
   fs, 85 C it crossed half the supply 0.79 ns after the clock edge, 0.27 ns after the column select
   and after the local wordline, and the cell had begun to pull DL by then. ``logic_control`` had
   loaded REN with 50 fF and did not show it. REN's inverter is 2/6 um, and with REN loaded by
   200 fF in ``logic_control`` it crosses at 0.55 ns at fs, 85 C, with REN_N. The CI rehearsal of
   3a1f709 then gave 5.86 mV at ff and 6.95 mV at fs (2.86 to 4.37 mV at the other corners): every
   read at those corners stands 4.3 to 5.1 mV below VCL at REN, the kick of the read's start that
   REN now samples, and the first read after the writes 5.9 and 7.0 mV. Open, and the row was met
   before, so this design does not go to CI.

Read path
---------

Latch precharge kicked the data lines (d521cbb)
   With SAE falling after the loads were off, the latch's precharge lifted OUT and OUTR to 1.8 V and
   the conveyors drained that charge into DL and RL (161 mV of DL excursion at tt). SAE is held
   until the start of the next access.

Restore switches could not pull a line down (d521cbb)
   An NMOS switch with its gate at VDDP has only about 0.4 V of drive at the clamp level. The
   restore switches are transmission gates.

Mux gate edges inside the read window (d521cbb)
   The mux NMOS coupled the rising CSEL into BL and DL by 100 to 150 mV. Each line has a dummy
   gated by the opposite phase.

Read loads switched at their gates (d521cbb)
   A load switched at its gate pushed its channel charge into OUT at REN. Loads are switched by
   headers at their sources.

Latch offset (d521cbb)
   Minimum-size regenerative devices gave 19 mV of offset sigma and a NAND set-reset latch a
   history offset over 26 mV. A 24/0.13 um input pair, 8/0.5 um regenerative NMOS and a NOR
   set-reset latch behind equal inverters gave 4.5 to 5.8 mV.

Latch kickback lost reads (2aeb88c)
   A 40/0.5 um pair with a 6/0.13 um tail reached 2.5 to 3.4 mV of sigma, but its channel charge
   moved OUT and OUTR by about 0.5 V at each SAE edge and the tt checkerboard read 60 of 128 bits
   wrong. The first cut's latch was kept, and the second pass puts a preamplifier in front of the
   latch.

Latch speed at ss 85 C (1448338, attempts in ``readpath_read`` at ss 85 C)
   The first cut's latch took 1.79 ns from SAE to Q.

   1. 4 um tail, 0.25 um regenerative pairs: 1.20 ns, 70 % more DL kick. Rejected.
   2. 1.5 um tail without inner-node precharge: one stored 1 misread.
   3. As 2 with the inner nodes precharged: 1.43 ns.
   4. As 3, 2 um tail, Q from the sense inverters: 1.14 ns, 10 mV more rail error. Rejected.
   5. As 3, Q from the sense inverters: 1.24 ns, but every 0 after a 1 read as 1 at ss 0 C in the
      whole macro. Withdrawn.

Preamplifier and latch offset (second pass, attempts in ``readpath_latch``, 20 samples)
   The budget of the sense margin allows 3 mV of offset sigma for preamplifier and latch.

   1. Preamplifier tail 0.6/1 um, pair 4/1 um: 67 uA and a gain of 1.5. Tail lengthened.
   2. Regenerative pairs 2/0.13 um: 11 mV for the latch alone. Lengthened to 0.25 um.
   3. Wider, longer or four times larger latch pairs: the latch alone stayed at 7.6 to 11 mV,
      so the preamplifier's gain carries the offset instead.
   4. Preamplifier loads 0.5/0.8 um: 2.72 mV at ss 85 C, but the preamplifier collapsed at
      1.32 V (gain 0.69, 6.68 mV). Back to 0.75/0.8 um: 2.26 to 2.84 mV at tt, ss 0 C, sf 0 C and
      fs 85 C, 3.31 mV at ss 85 C and 3.24 mV at ff 85 C (open). A preamplifier bias that does
      not follow VDD, or a cascode, is the next step.

OUT above the supply between reads (second pass)
   With the loads always on, the preamplifier pair's channel charge left through its gates after
   REN fell and lifted OUT 15 mV above the supply at ff. 4 um PMOS dummies gated by REN gave
   14.9 mV. Two 4/0.13 um PMOS switches gated by REN tie OUT and OUTR to VDDP between reads, which
   leaves 0.9 to 1.5 mV.

Whole-macro runs stopped as the new latch fired (second pass)
   The ss 85 C checkerboard stopped at 533 ns, 0.15 ns after SAE rose in a compare of about 5 mV,
   with "timestep too small" and no recorded cause. With estimated wire loads on the latch's
   internal nodes (2 fF on the preamplifier outputs, 0.5 to 1 fF inside the latch) that run ended
   with 0 errors in 78,052 Newton iterations, but in the first CI rehearsal of the design the
   checkerboards at ff (141.7 ns), sf (172.5 ns) and ss 0 C (533.0 ns), the retention run and
   three of the first five tt margin samples stopped the same way, each while SAE rose in a
   compare. ``itl4=100`` stopped at the same times to the picosecond, so Newton's iteration limit
   is not the cause, while Gear integration carried the ff checkerboard past its stop. The
   whole-macro settings use Gear integration at reltol 5e-4. In the CI rehearsal of a055cae with
   Gear the tt checkerboard then stopped at 941.3 ns, 1.3 ns into a write, with the same
   signature, while energy, retention and the first tt margin samples ended.
   The first 250 ns at tt, with a 1 ns step limit and reltol 1e-3, stop in about a minute and a
   half, and served to look for the cause. With the FSM's outputs replayed from sources in place of
   d_cosim and its bridges the run stopped at 71.7 ns, with "trouble with node clk", so the co-
   simulation is not the cause. Every stop falls 1.3 to 2.1 ns after a clock edge, at the sense
   tap, while the latch or a written cell regenerates. 20 fF on every input pin, abstol 1e-12,
   vntol 1e-6, itl4 of 20 and 100, ``newtrunc`` and xmu of 0.3 and 0.4 each left a trapezoidal stop
   in the same 250 ns. Each of the kit's MOS cards carries a gate resistance of about 100 ohm to an
   internal node (``rg`` with rfmode 0), a time constant far below a picosecond, on which
   trapezoidal integration rings by a few millivolts from step to step, and Gear does not. Gear at
   reltol 5e-4 carried the window with step limits of 0.1 and 1 ns, trtol up to 25, abstol 1e-12
   and itl4 up to 30, and stopped with chgtol 1e-13 (112 ns) and with reltol 1e-3 and a 1 ns step
   limit (212 ns). With trtol 14 (below) the six checkerboards of two CI rehearsals all ended, but
   13 of the 51 margin samples that ran stopped, three of them at the start, and the energy bench at
   fs and ss, run with the conveyor's DL dummy at 3 and 4 um, stopped in three of four runs. Open.

Reference gate drifting between reads (d521cbb)
   With the DAC legs switched at their drains, the PMOS mirror gate drifted and the reference
   reached 52 % of its value 1.5 ns after REN at tt. Every PMOS is switched at its source and the
   diode closes through a transmission gate (92 % at tt, 73 % at ss).

OUT drained into the data line between reads (671ba30)
   OUT and the latch's gates exchanged charge with DL through the conveyor, and a written 0 left
   VCL 112 mV high. PMOS drain switches cut the conveyors from OUT and OUTR between reads.

Conveyor out of saturation at ff (671ba30)
   The drain switches and a larger bleed left the cell conveyor at -56 mV of Vds - Vdsat at ff.
   12 um headers and drain switches, 2.6/0.3 um loads and 0.8 I_ref bleeds gave +15 mV.

Tenth-scale clamp rail too weak (d521cbb)
   A sink of I_ref/10 could not take back the charge a read leaves on the lines. The rail
   generator became a half-scale copy with an I_ref/2 sink.

Clamp rail level after a write (1448338 to the second pass, seventeen attempts in ``readpath_read``, open)
   The read after a write started with VCL 11 to 61 mV from its level. After a write the written
   column's followers, the DL and DLB followers and a floating RL pushed about 200 fC into the rail,
   which sinks only I_ref/2.

   1. Class-AB sink biased from a tenth-scale chain: 50 mV at ff 85 C. Its bias followed VCL.
   2. That sink four times wider: 39 mV.
   3. 8 pF on VCL: the rail took 90 ns to start. Removed.
   4. Written-column followers on for a 0.3 ns pulse only: 34 mV at ff 85 C, ff checkerboard
      stopped during a write. Withdrawn.
   5. Eleven-unit sinks on every followed line: 12.1 mV, but the 0-read signal fell to 5.6 mV.
   6. One sink pair a slice, held 0.4 ns past RESTORE, RL joined to DL: 30.1 mV.
   7. As 6, legs and bleeds started after RESTORE: 12.7 mV at ff 85 C, 34.6 mV at sf 0 C.
   8. As 7, PMOS dummy on VCL: 3.8 mV but DL 17.2 mV behind. Rejected.
   9. As 7, 1.3/0.5 um restore PMOS halves: DL 12.8 mV off. Rejected.
   10. As 7, 1/0.5 um halves and a DL PMOS dummy: 13.1 mV.
   11. As 10, 1/0.3 um halves, 0.6/0.25 um DL dummy: 6.1 mV at ff 85 C, but sink flags 0.3 V past
       the rails.
   12. As 11 with buffered flags: 11.4 mV at ff 85 C, 28.6 mV at sf 0 C, 48.1 mV at ss 85 C once
       the bench settled its reference (265901f). Kept, still open at the slow corners.

   The one cause behind them was the half-selected cells and a follower rail that can only sink
   its own small current. The second pass removes the half-selected cells and keeps a pulsed
   pull-down on the data lines after a write. With the followers gone the column's restore
   switches joined the written pair, still at the rails, to VCL as soon as CSEL fell, and
   ``readpath_read`` gave 81.7 mV at tt and 97.9 mV at ss 85 C (DL 9.0 and 12.0 mV off).

   13. A booster on VCL (16 um follower and ten-unit sink, gated by the recovery): its sink ran
       before its follower and pulled VCL down. Removed.
   14. The booster gated by WDEN low and the late flag: about 10 mV better at ss 85 C. Removed.
   15. A write's CSEL held to the finish tap, so the recovery lifts BL and BLB with DL and DLB:
       48.6 mV at tt and 80.0 mV at ss 85 C, DL 4.7 and 5.7 mV off. The equalizer's 0.5 ns
       window no longer equalizes the larger pair, and the 0 side reaches only 0.28 V by RESTORE.
   16. As 15, with the rail generator on through the whole cycle of a write: 63.9 mV at ss 85 C,
       DL 3.6 mV off. VCL stands about 24 mV low before the next access. Kept.

   17. As 16, with the PMOS dummy on DL at 1.2/0.25 um in place of 0.6/0.25 um, since the read's
       start left DL 2.8 to 6.3 mV below VCL at REN: rail 30.8 mV at tt, 24.5 mV at ff 85 C and
       51.8 mV at sf 0 C, DL within 4.0, 4.5 and 1.8 mV of it. Kept.

   The equalize window cannot grow inside the write cycle (it ends near the falling edge at ss),
   so the next step is a push-pull rail with its stability bench, or a write recovery that
   starts at the wordline's fall.

Bitline excursion (10ba238 to 0123279, six attempts)
   A stored 1 takes the conveyor from the bleed to about 3.3 I_ref, which moves DL by its own
   change of gate-source voltage, 82 mV at ff 85 C with an ideal rail. The checkerboard gave 81.0
   to 96.4 mV (0123279).

   1. Both conveyors doubled with the rail at the I_ref level: the 0 read grew as the 1 read fell.
   2. Clamp at the decision level, nine-unit sink: 102.5 mV at fs 85 C, ff 85 C checkerboard
      stopped. Withdrawn.
   3. Clamp at the geometric mean of the two currents: 1 to 5 mV worse than 2.
   4. PMOS dummies on the conveyor drains: no change. Removed.
   5. Bleeds of a full I_ref: 103.9 mV at ff 85 C. Withdrawn.
   6. Full-scale rail at the decision level: 105.3 mV at fs 85 C. Withdrawn.

   The rail's sag while the half-selected columns loaded it set most of the rest. The second
   pass widens the conveyors to 30/0.5 um and puts the rail at the decision level once the
   half-selected cells are gone, and the ss 85 C checkerboard gives 58.8 mV.

Control and calibration logic
-----------------------------

Measures reported as failed (3c3b200)
   ``ngspice -b`` runs the analysis again after a control block that does not end in ``quit``,
   and that pass fails every ``.meas ... param=``. Every deck ends its control block with
   ``quit``.

FSM model missing without an error (3c3b200)
   With no ``.vvp`` file d_cosim only prints a message. The wrapper names the model through
   ``$ROOT`` and the run fails on the message.

REN glitch between a read and a write (3c3b200)
   The first tap rose before the decoded read enable settled. The decode sits ahead of the flops.

Clock edge read as X (3c3b200)
   With ``in_low`` below ``in_high`` in the FSM's input bridge, a slow edge reached Verilog as 1 to
   X, which counts as a falling edge. Both thresholds are at VDD/2.

Control nets named like the pins (671ba30)
   ngspice ignores case, so control nets named ``cs`` or ``a0`` were the pins. Internal names end
   in ``_q``.

Write enable released before the column select (671ba30)
   WDEN fell 0.45 ns before CSEL was down at ss. The CSEL path is stronger and the release tap
   later.

Local wordline timing (second pass, ``logic_control`` at ss 85 C)
   The divided wordlines had to open within 1 ns of CLK.

   1. Row decode after the address flops: the row deselected at 0.87 ns, after the column enable
      fell, and glitched the wordline by 37 mV. The row pairs are decoded ahead of the flops.
   2. One tap for everything: the wordline opened 0.16 ns before CSEL. CSEL, REN and RESTORE take
      an early tap.
   3. A delay cell as the early tap: 0.52 to 0.56 ns. Two inverters instead.
   4. Four inverters there: CSEL level with the wordline. Back to two.
   5. NOR pull-ups of 2 to 2.5 um: 1.011 to 1.023 ns. 3 um, a 4 um NAND3 and a 1.5 um start
      buffer give 0.983 to 0.992 ns.

Equalizer on before the write driver was off (d64f77b)
   EQ_N fell 37 to 78 ps before WDEN (``logic_control``), so the equalizer shorted DL to DLB against
   the driver. EQ_N now waits for WDEN through a NOR, and falls 135 to 304 ps after it.

Equalizer pulse too short after a write (1448338)
   EQ_N dipped only to 0.50 V and each write pulled VCL about 100 mV down. The finish delay is three
   times longer.

Reference not settled under the trim override (1448338)
   One settling compare lifted VREFN only to 0.25 V against 0.41 V settled at tt, and the first 0
   read failed at ss 0 C. Four settling compares run under the override before DONE.

Calibration landing low (0123279, corner-run review C3, open)
   Without mismatch the search returned code 5 at sf 0 C and ff 85 C. The held VREFN remembered the
   previous code (30.5 against 23.6 uA at code 8 at ff), and the first pass at sf ran on a VREFN
   still rising from 0 V.

   1. Four passes, one a replica cell, averaged with rounding: 19.7 % at worst (first repairs).
   2. Ten settling compares at code 8 before the search and each result taken a cycle later:
      passes 3, 8, 3 and 8 at tt without mismatch in the margin bench. Within a pass each window
      still leaves 0.5 to 0.6 of the code step in VREFN.
   3. As 2, with four compares on the average before DONE: the first read then sees the settled
      reference, but the passes still land apart (8, 7, 12 and 3 in the ss 85 C checkerboard).

   The hold of VREFN has to settle a code step in one window. That is a change of the DAC core,
   not of the FSM, which has only 12 of its 64 cycles left.

Benches
-------

Margin current points on another mismatch draw (671ba30)
   ngspice draws mismatch for both branches of a ``.if``, so the rebuilt array got new values.
   The array comes first and takes the first draws in either netlist.

Margin links stopped the transient (671ba30)
   One-ohm links between array and slice stopped a run at 126.85 ns. The links are gone.

Cells flipped during the margin bench's current points (671ba30)
   Holding both bitlines of every column at the rail disturbed both sides of a cell at sf (-100 to
   -231 %). The current points are operating points on the array alone with BLB floating.

Figure code returned defaults (671ba30)
   An empty read list gave 0 errors, a Q that never settled 0 ns, and a NaN passed. Each raises now,
   and planted slips in the figure code must fail the suite.

Block benches stopped at the crossings (a5b9cd8, 265901f)
   ``readpath_read``, ``array_write`` and ``array_halfsel`` stopped at node pd_n within 0.4 ns of
   their first switching event after the operating point. A 1 Tohm shunt on every node and a later
   first access carry them.

Reference still settling in the block benches (265901f, c965022)
   ``readpath_read`` and ``array_write`` read once or twice before their writes, and the 0 read
   after a write failed at ss 0 C. They read four and six times first, as the calibration settles
   VREFN in the macro.

Simulation
----------

Runs that stopped with "timestep too small" (671ba30)
   About half of the first cut's whole-macro runs stopped, mid-run where a long step crossed the
   delay chain and at the ``uic`` start, where all 16 rows opened onto bitlines at 0 V.
   Trapezoidal integration, reltol 5e-4, a 0.1 ns step limit, and initial conditions on the
   periphery's latches and wordline drivers carry every run.

Whole-macro run far slower than planned (3c3b200)
   A five-cycle run took 736 s at tt. ngspice cuts trtol to 1 with XSPICE devices present, and the
   default solver is slow at this size. ``xtrtol=7`` and KLU bring it to a fifth.

CI past its two hours (second pass)
   The CI run of a055cae had not ended after 7200 s. signoff starts the runs of the specification's
   rows first, in their order, and those of the project's rows after them, so the two wake and two
   idle runs waited behind the 40 margin runs and the block benches and ended last. The six
   checkerboards took 50 to 58 minutes each and the margin samples about 11.5 minutes each, one
   thread a run. The fixes: trtol 14 for every run (the first 250 ns at tt took 15,272 Newton
   iterations instead of 18,634, with SAE and REN edges within 17 ps), a retention bench that keeps
   its 300 ns power-down alone and compares every cell at its end (the wake-up after a power-down
   is the wake bench's), a margin bench whose transient keeps row 0's cells and drivers and carries
   the other rows as load (about 1200 MOSFETs instead of 1920; 38,606 iterations and 271 s for a tt
   sample), and pytest beside signoff.

Cell snapshot file grew with the output step (ba11a5c)
   Resampling every cell with ``linearize`` wrote 423 MB a run. The deck measures each cell at
   the snapshot times only.

Time reversal in the FSM model (d521cbb)
   ngspice can step back a few picoseconds after handing Icarus an edge. The model's precision is
   100 ps.

Timestep too small after an FSM output (d521cbb)
   An output more than the model's delay behind ngspice's time cut the step back until it
   collapsed. The model's delay is 500 ps.

Margin run stopped at its start (6c05b41, open)
   The ff sample 6 of the margin bench stopped 0.8 ns after its ``uic`` start with a step of
   1.25e-22 s and no recorded cause. Three small edits each carried it past the stop, and Gear
   integration moved the stop to ff sample 3, so it sits on a knife-edge of the step control.
