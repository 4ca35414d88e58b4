Design review
=============

The plan of the macro was reviewed against the specification before any circuit was drawn, and a
second review of the plan followed. Each fault below comes with the case that shows it, its
severity, the fix that the design carries and the test or run that covers it. Where the covering
run is later work, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Restore followers from VDD keep charging idle bitlines, which then rest 0.12 to 0.4 V above
       the conveyor's read level, so a 1 read moves DL far beyond 80 mV.
     - blocker
     - Long-channel NMOS restore switches tie every line to the clamp rail VCL, which a
       half-scale replica conveyor holds at the read level (the plan had a tenth-scale one; see the
       design notes). Idle lines can only leak downwards.
     - ``checkerboard.excursion_mv`` at every corner, with a stopped clock of 1.05 us before the
       first read of each pattern
   * - 2
     - A minimum-length NMOS or a PMOS in the column mux is off at V_CL at ss, 1.08 V, 0 C, so the
       bitline swings behind a quiet DL.
     - serious
     - The NMOS half of the mux, the restore switches and the replica switch use the conveyor's
       0.5 um channel, the mux at W/L 40 against the conveyor's 30.
     - ``checkerboard`` at ss, with ``bl_swing_mv`` printed beside ``excursion_mv``
   * - 3
     - A load sized at ss drops 0.4 to 0.7 V at ff and fs and pushes the conveyor into triode.
     - serious
     - Loads sized at ff and fs for at most 0.25 V; latch offset sigma 5 mV or less.
     - ``checkerboard.excursion_mv`` at ff and fs; the latch offset from its block bench
   * - 4
     - A reference at half of one replica cell leaves the weakest of 64 cells short of the margin
       at ss and sf.
     - blocker
     - The search targets 0.4 (I1 + I0): slice 0's reference side carries 2.5 legs against one
       replica 1 and the replica 0 cell; four passes, codes averaged with rounding.
     - ``margin.calibrated_pct`` with 8 samples at every corner, ``margin.uncalibrated_pct`` beside it
   * - 5
     - The reference gate VREFN starts from 0 V at every read and is not settled at SAE.
     - serious
     - The DAC core's diode and legs are cut at their drains while REN is low, so VREFN is held;
       one settling compare runs after every reset, also under the trim override.
     - ``margin.reference_first_read_pct``; ``checkerboard.access_ns`` at ss
   * - 6
     - Leaving power-down releases the FSM and the wordline clamps while VDDP is still rising.
     - serious
     - A two-flop synchroniser on VDD, set by PD or RST_N, releases control and FSM two clock
       edges later; wordline clamps and DONE are held from the VDD side until then.
     - ``retention`` bench: ``done_pd_mv`` during power-down, then wake-up, recalibration
       (``wake_cal_cycles``) and ``wake_errors``
   * - 7
     - With the trim override released, DONE stays high on an uncalibrated code, and a change of
       TRIM_OVR inside an access switches the code mid-compare.
     - serious
     - TRIM_OVR falling drops DONE and starts a search; TRIM_OVR and TRIM are sampled on the
       falling clock edge, between accesses.
     - the FSM's own bench in Icarus, which is later work (pending ``fsm_bench``)
   * - 8
     - Large restore followers and switched conveyor gates cost 5.3 to 6.4 pJ a read.
     - blocker
     - Restore switches 1 um wide; conveyor gates tied to VDDP, the conveyor enabled through its
       load and legs.
     - ``energy.read_pj`` at tt
   * - 9
     - The whole-macro runs take 15 to 30 s of CPU a cycle, so the benches exceed the CI budget.
     - serious
     - A 5-cycle run is timed first; energy skips the search, retention sets the cells by initial
       conditions, and the margin bench runs slice 0 alone.
     - CPU times of every bench in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the clock stopped, idle bitlines leak to 0 V, and the first access opens a row onto
       discharged lines that can flip half-selected cells.
     - serious
     - A keeper in the clamp rail generator holds VCL near the read level whenever PD is low, so the
       restore switches keep every idle line near V_CL with the clock stopped. This holds while
       VREFN is held (case 2 below).
     - ``checkerboard``: 1.05 us stops before each pattern's reads, and ``cell_errors`` compares
       all 256 stored cells after each pattern
   * - 2
     - The held VREFN leaks away during a long idle, and the first read after it has too little
       reference current at SAE.
     - serious
     - Not fixed. From 0 V the reference reaches about 2 % of its value 1.5 ns after REN at tt and
       ss (``benches/blocks/readpath_dac.sp``); the core's own current needs about 5 ns (tt) and 9 ns
       (ss) to charge VREFN's 250 fF. A precharge of VREFN or settling cycles after a long idle are
       the candidates. The keeper of the clamp rail takes its sink from VREFN too.
     - open, listed as ``vrefn_idle`` in ``signoff/pending``
   * - 3
     - An address bit stuck in the row decoder aliases half the rows, and a 16-word checkerboard
       alone still reads back without an error.
     - serious
     - All 256 cells start from known contents that differ from the first pattern in every
       written word, and every cell is compared after each pattern. The full 64-word march is a
       longer recorded run.
     - ``checkerboard.cell_errors`` (row ``array_contents``); the march is pending (``march``)
