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

Simulation
----------

Whole-macro run far slower than planned
   A five-cycle run of the whole macro took 736 s of CPU at tt, about 100 s a cycle against the
   15 to 30 s of the plan. ngspice cuts trtol to 1 when XSPICE devices are present, and the default
   sparse solver is slow at this size. ``xtrtol=7`` and the KLU solver bring it to about a fifth.

Timestep too small at the first clock edge
   With ``reltol=1e-3`` the run stopped at the first clock edge with "timestep too small" and no
   recorded cause. ``abstol=1e-10`` and ``vntol=1e-5`` cure it at half the cost of
   ``reltol=1e-4``.
