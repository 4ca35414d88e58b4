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

DL undershoot after a write (open)
   DL goes to -0.32 V when CSEL falls after a write (``array_write.sp``, tt and ss). The channel
   charge of the 20/0.5 um mux NMOS is dumped onto DL. Letting CSEL fall 0.2 ns before WDEN gives
   -0.26 V and a 200 ps CSEL edge -0.22 V. It is not fixed yet.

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

Reference gate drifting between reads
   With the DAC core's legs switched at their drains, the PMOS mirror gate drifted between reads and
   the reference reached 52 % of its value 1.5 ns after REN at tt. Every PMOS is switched at its
   source and the diode is closed through a transmission gate, which holds the gate: 92 % at tt,
   73 % at ss. Switching the NMOS legs at their sources was tried and dropped, because VREFN then
   moved by about 60 mV on every read.

Tenth-scale clamp rail too weak
   A sink of I_ref/10 could not take back the charge that each read leaves on the lines. The rail
   generator is a half-scale copy of the conveyor with a sink of I_ref/2.

Control and calibration logic
-----------------------------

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

Whole macro
-----------

Bitline excursion in the whole macro (open)
   The whole-macro checkerboard moves DL by 160 mV at sf and 225 mV at ss and 85 C (CI run), against
   58 to 85 mV in the read path's block bench. The block bench starts every read from lines at the
   rail; in the macro the lines carry what the previous access, the restore switches and the rail
   generator left. Not yet traced.

Cells flip during the margin bench's current points at sf (open)
   The margin bench holds BL and BLB of every column at the rail while one wordline at a time is
   high. At sf three of eight samples came out at -100 to -231 %, because cells flipped: with both
   bitlines held, both sides of the cell see a read disturb at once, which a read never does (BLB
   floats during a read). The bench should hold BLB apart from BL, or let it float.

Read access at ss and 85 C (open)
   The worst read takes 5.23 ns from the clock edge to Q at ss, 1.08 V, 85 C (limit 5 ns). SAE comes
   at about 3.1 ns there and the latch decides in about 1.2 ns (block bench, ss). Not yet fixed.

Simulation
----------

Runs that stop with "timestep too small" (open)
   About half of the whole-macro runs still stop with "timestep too small" and no recorded cause:
   the tt checkerboard at 2.98 us of 3.02 us, ss at 1.54 us, ff at 0.34 us, fs at 1.63 us, the ff
   retention run at 0.40 us and about a quarter of the margin runs. Each failure repeats exactly
   on a rerun. Backward Euler (``maxord=1``), ``reltol=1e-4``, the default XSPICE ``trtol`` and a
   0.2 ns step limit each carried the ff retention run past its stopping point in short trial runs.
   Backward Euler over the whole retention bench ran past signoff's 30-minute limit, and the others
   have not been run over a whole bench yet.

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

Time reversal in the FSM model
   ngspice sometimes steps back a few picoseconds after it has handed the FSM model a clock edge,
   and Icarus, which cannot go back, reported a time-reversal error that voids the run. The model's
   time precision is 100 ps, so a step back inside one of its ticks is harmless.

Timestep too small after an FSM output
   When the FSM model produces an output that lies more than the model's delay behind ngspice's
   time, d_cosim cuts the step back to a breakpoint just after the last accepted point, and the
   step collapsed ("timestep too small", no recorded cause) at several corners. The model's delay is
   500 ps, well inside the half cycle that the FSM has before the next rising edge.
