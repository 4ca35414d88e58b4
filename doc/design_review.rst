Design review
=============

The plan of the macro was reviewed against the specification before any circuit was drawn, a
second review of the plan followed, and the first cut was reviewed once it ran. Each fault below comes with the case that shows it, its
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
     - ``checkerboard.excursion_mv`` at every corner (``bitline_excursion``), and the first reads
       after a 1 us stopped clock in the ``idle`` bench (``idle_read``, ff and fs)
   * - 2
     - A minimum-length NMOS or a PMOS in the column mux is off at V_CL at ss, 1.08 V, 0 C, so the
       bitline swings behind a quiet DL.
     - serious
     - The NMOS half of the mux, the restore switches and the replica switch use the conveyor's
       0.5 um channel, the mux at W/L 40 against the conveyor's 30.
     - ``checkerboard.excursion_mv`` at ss (``bitline_excursion``); ``bl_swing_mv`` is printed
       beside it, not bounded
   * - 3
     - A load sized at ss drops 0.4 to 0.7 V at ff and fs and pushes the conveyor into triode.
     - serious
     - Loads sized at ff and fs for at most 0.25 V; latch offset sigma 5 mV or less.
     - ``checkerboard.excursion_mv`` at ff and fs (``bitline_excursion``), the conveyor's
       saturation margin (``conveyor_saturation``) and the latch offset (``latch_offset``)
   * - 4
     - A reference at half of one replica cell leaves the weakest of 64 cells short of the margin
       at ss and sf.
     - blocker
     - The search targets 0.4 (I1 + I0): slice 0's reference side carries 2.5 legs against one
       replica 1 and the replica 0 cell; four passes, codes averaged with rounding.
     - ``margin.calibrated_pct`` with 8 samples at every corner (``sense_margin``);
       ``margin.uncalibrated_pct`` beside it is a stretch row, printed and gating nothing
   * - 5
     - The reference gate VREFN starts from 0 V at every read and is not settled at SAE.
     - serious
     - The DAC core's diode and legs are cut at their drains while REN is low, so VREFN is held;
       the core runs without a break from the reset release to DONE, and four settling compares
       run under the trim override.
     - ``checkerboard.access_ns`` at ss (``read_access``, ``read_access_hot``);
       ``margin.reference_first_read_pct`` is printed, not bounded
   * - 6
     - Leaving power-down releases the FSM and the wordline clamps while VDDP is still rising.
     - serious
     - A two-flop synchroniser on VDD, set by PD or RST_N, releases control and FSM two clock
       edges later; wordline clamps and DONE are held from the VDD side until then.
     - ``retention`` bench: ``done_pd_mv`` during power-down, then wake-up, recalibration
       (``wake_cal_cycles``) and ``wake_errors``, all printed and not bounded; the row on that
       bench is ``retention_current``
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
     - ``energy.read_pj`` at tt (``read_energy``), with its reads judged (``read_energy_errors``)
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
     - ``idle``: reads after a 1 us stopped clock at ff and fs (``idle_read``), which also prints
       how far VREFN and VCL moved; ``checkerboard.cell_errors`` compares all 256 stored cells
       after each pattern (``array_contents``)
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

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms after it landed, with block benches, a shortened
whole-macro run at ss 85 C and sf 0 C and a study of simulation settings. Its findings and the
repairs are below. A covering figure named here is bounded by the row given in brackets, or the
entry says that it is printed and not bounded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The clamp rail cannot carry the half-selected cells. Twelve of them each sink about 30 uA
       through the restore switches in a read, VCL falls from 0.73 V to 0.42 to 0.60 V at REN at
       ss 85 C, DL moves 99 to 331 mV, and at tt 85 C the three half-selected cells of row 11
       flip in every slice.
     - blocker
     - Each bitline has a follower (16/0.5 um, gate at VDDP) behind its own header, on while a
       wordline of the slice is up and the column is idle (``anicol_hold``), so the half-selected
       cells draw from VDDP and not from the rail. After a write the written column's followers,
       a DL follower and transmission-gate equalizers return the lines, each followed line with a
       sink at the rail replica's density so that it settles at VCL. The wordline ends at SAE
       for reads and writes alike. A class-AB rail generator was tried and withdrawn (see the
       design failures).
     - ``readpath_read.cells_lost`` (``half_selected_cells``, ``half_selected_cells_hot``),
       ``checkerboard.cell_errors`` (``array_contents``) at every corner; the rail at REN on the
       read after a write, ``readpath_read.vcl_at_ren_error_mv`` and ``dl_at_ren_error_mv``
       (``rail_level``, ``data_line_at_ren`` and their hot rows) and ``checkerboard.vcl_drop_mv``
       and ``dl_offset_mv`` (``vcl_drop``, ``dl_offset`` and their hot rows). The data-line rows
       are met; the rail rows are not met yet and stand in ``signoff/pending``.
   * - R2
     - DL carries 250 to 340 fF, 60 % of it from the five 20/0.5 um mux NMOS and their 7 um
       dummies, and CSEL_N leads CSEL by 0.17 ns, so the dummies do not cancel.
     - serious
     - Mux NMOS 10/0.5 um in two fingers, the DL dummies removed (one 5/0.5 um dummy gated by
       REN_N, off through the read), BL dummies of half the mux gate. CSEL and CSEL_N come from
       matched drivers in the control. A PMOS-led mux passes 0.16 to 0.36 uA/um at ss 0 C against
       4.2 uA/um for the NMOS, so it was not taken.
     - ``checkerboard.excursion_mv`` (``bitline_excursion``) and ``access_ns`` (``read_access``,
       ``read_access_hot``)
   * - R3
     - The 0-read time constant is 1.6 to 2.0 ns at ss, set by the I_ref/2 bleed alone.
     - serious
     - Bleeds of 0.8 I_ref on DL and RL. A full I_ref took the conveyor out of saturation at ff.
     - ``checkerboard.access_ns`` at ss (``read_access``, ``read_access_hot``)
   * - R4
     - With the rail right, the conveyor leaves saturation at a stored 1 at ff and fs, 1.32 V,
       85 C (-14 and -16 mV).
     - serious
     - Load headers 12 um, loads 2.6/0.3 um, PMOS drain switches between the conveyors and OUT,
       OUTR gated by REN_N.
     - ``readpath_conveyor.conveyor_margin_mv`` at every corner (``conveyor_saturation``)
   * - R5
     - Access is 5.07 to 5.32 ns at ss 85 C, with the 1/0.13 um latch tail starving the input
       pair.
     - serious
     - A shorter clock-to-wordline path in the control (1.22 to 1.25 ns at ss) and the rail
       repair. A stronger latch (6/0.13 um tail, 0.25 um regenerative devices, 40/0.5 um input
       pair) decided in 0.63 ns at ss in its block bench but lost reads at tt in the whole macro
       (see the design failures). A second one (1.5/0.13 um tail, 0.25 um regenerative pairs,
       Q driven from the sense inverters) read the ss 85 C pattern in 4.81 ns but misread at
       ss 0 C. The first cut's latch stands and R5 stays open.
     - ``checkerboard.access_ns`` (``read_access``, ``read_access_hot``)
   * - R6
     - The 0-read signal at SAE is -3 to +20 mV at ss 85 C against a latch offset sigma of 5.2
       to 5.8 mV.
     - serious
     - Not repaired. The first cut's latch stands (sigma 4.65 to 4.85 mV over 8 samples in the
       last CI run before these changes). A latch with 0.25 um regenerative pairs gave 4.18 to
       4.30 mV but misread in the whole macro at ss 0 C, and larger input pairs kicked OUT and
       OUTR too hard (see the design failures).
     - ``readpath_latch.latch_offset_mv``, sigma over 8 samples at every corner
       (``latch_offset``); OUT - OUTR at SAE is printed by the checkerboard and the margin bench
       (``sae_one_mv``, ``sae_zero_mv``), not bounded
   * - R7
     - Whole-macro runs stop with "timestep too small", mid-run across the self-timed delay chain
       and at the ``uic`` start, and the control holds 868 of 3590 MOSFETs.
     - blocker
     - Trapezoidal integration at reltol 5e-4 with a 0.1 ns step limit, a start from initial
       conditions on the periphery's latches, a leaner control with its flops on the pins, and
       the long idle moved out of the checkerboard into a bench of its own.
     - every row of every whole-macro bench, since a run that stops gives no figure and fails
       its rows; CPU of each bench in the README
   * - R8
     - The margin bench forces bitlines through resistors switched by time and holds BLB too,
       which flips cells at sf.
     - serious
     - Calibration and reads run in the transient untouched, and the cell currents are operating
       points after it, with BL at the clamp level and BLB floating.
     - ``margin.calibrated_pct`` (``sense_margin``, 8 samples at every corner)
   * - R9
     - The figure code returned defaults, and four deliberate slips in it passed every test.
     - serious
     - Missing data, an empty read list, a Q that never settles and a NaN raise. Each slip is a
       patch under ``tests/cases/`` that the tests apply to a copy of the project.
     - ``tests/test_planted.py`` and ``tests/test_post.py``
   * - R10
     - DL undershoots to -0.32 V when CSEL falls after a write.
     - minor
     - WDEN stays on until CSEL has fallen, so the write driver takes the mux charge.
     - ``array_write.dl_min_mv`` at every corner (``write_dl_undershoot``, at least -100 mV)

Review of the corner runs
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3, C10
     - Passes disagree on identical replica cells; Q0 taken unsettled at ss 85 C.
     - serious
     - Core on through calibration, held latch inputs, replica wordlines to the close tap, passes
       bit by bit, Q0 a period later.
     - ``cal_pass_spread``, ``compare_slack``, ``latch_history``
