# Anicol

Anicol is a 64-word by 4-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the
always-on configuration store of an optical-link transceiver. It reads in current mode: behind the
column mux an NMOS common-gate conveyor holds the selected bitline near a fixed level, and a StrongARM
latch compares the cell's current with a reference from a 4-bit DAC that the macro calibrates itself
against replica cells when the reset is released. The aim is a 5 ns read at a few picojoules and a
retention current below a microamp with the periphery powered down.

The whole macro is hand-written SPICE on the kit's transistors (the regular 16 x 4 array of each
slice is typed out by `spice/make_array.py`). The calibration state machine is SystemVerilog, run
inside ngspice through d_cosim on Icarus, with transistor buffers on its outputs. No block is drawn
yet, so every figure comes from the schematic, and several rows of the specification are still
open (see below and `signoff/pending`). `doc/design.rst` describes the circuits,
`doc/design_review.rst` the review faults and their coverage, and `doc/failures.rst` the design
failures met so far.

## Block diagram

```
 CLK RST_N CS WE A[5:0] D[3:0]                 PD  TRIM_OVR TRIM[3:0]
   |                                            |        |
   |   reset synchroniser (VDD) ---- RST_S ---->+   calibration FSM (d_cosim)
   |        | WL_CLAMP, DONE gate              |   CODE[3:0], CAL, RCELL
   v        v                                  v        |
 control: clock gate, predecode and flops, self-timed CSEL, REN, WL_EN_N, SAE, WDEN, EQ_N, RESTORE
   |                 |                        |
 16 global wordlines |             DAC core (replica read stack, binary legs) -> VREFN
 64 local drivers,   |             clamp rail generator (half-scale conveyor at the decision
 clamps on VDD       |             current, keeper) -> VCL
   |                 v                        v
   +----> bit slice x4: 16 x 4 cells + replica column | 4:1 mux | restore, equalize,
                        write recovery | write driver | conveyor pair, PMOS loads, DLB follower |
                        reference legs | preamplifier, StrongARM latch -> Q
 power switch: PMOS header VDD -> VDDP, PD buffer on VDD
```

## Results

The specification's limits are in `signoff/anicol.limits.toml`, and the project's own rows in
`signoff/anicol.toml`. Rows not met stand in `signoff/pending` with their figures. Every figure
below comes from the schematic (no block is drawn yet), from the run named beside it.

The whole-macro figures come from one-thread `signoff sim` runs made while the second pass was
merged, each on the design as it stood then, and are named by run: `cb_wire_ss85` (checkerboard
at ss, 1.08 V, 85 C, with trapezoidal integration, before a write's column select and the rail
were held through the write recovery and before the DL dummy grew) and `energy2_tt` (energy at tt,
with the column select held but before the rail's write window and the DL dummy), and the CI
rehearsal of commit a055cae, whose circuits equal this commit's, where its runs had ended. The block
figures come from `readpath_read` runs `rr4_*` of commit a7710d3, `readpath_conveyor` and
`readpath_latch` runs of the read path's own branch (merged in 8853b90) and `logic_control` runs
of the rows' branch (980b839). The CI run of the committed design gives every row at every corner;
its figures were not in hand when this page was written.

| Row | Limit | Figure | Corner, run | Status |
|---|---|---|---|---|
| pattern_corners: bits read wrong | 0 | 0 at ss 0 C and ss 85 C; the tt run stopped at 941.3 ns | CI rehearsal of a055cae | tt not measured |
| array_contents: stored cells wrong | 0 | 0 | ss 85 C, `cb_wire_ss85` | met there |
| read_access, read_access_hot | 5 ns | 3.66 (ss 0 C), 3.96 (ss 85 C) | CI rehearsal of a055cae | met |
| read_energy | 5 pJ | 4.21 (control 2.47, slices 1.40, DAC and rail 0.26, rows 0.07) | tt, CI rehearsal of a055cae | met |
| idle cycle, CS low (own row) | 0.1 pJ | 0.036 | tt, CI rehearsal of a055cae | met |
| bitline_excursion | 80 mV | 47.3 (ss 0 C), 56.2 (ss 85 C) | CI rehearsal of a055cae | met there |
| calibration_cycles | 64 | 52 | ss 85 C, `cb_wire_ss85` | met |
| compare_slack (own row) | 0 ns | 10.8 | ss 85 C, CI rehearsal of a055cae | met |
| vcl_drop (own row) | 10 mV | 20.6 (ss 0 C), 17.0 (ss 85 C) | CI rehearsal of a055cae | open |
| dl_offset (own row) | 5 mV | 6.29 (ss 0 C), 3.67 (ss 85 C) | CI rehearsal of a055cae | missed at ss 0 C, a met row lost |
| rail_level (own row, `readpath_read`) | 10 mV | 30.8 (tt), 24.5 (ff 85 C), 51.8 (sf 0 C) | `rr4_*` | open |
| data_line_at_ren (own row) | 5 mV | 4.0 (tt), 4.5 (ff 85 C), 1.8 (sf 0 C) | `rr4_*` | met |
| out_between_reads (own row) | 10 mV | 0.8 to 1.3 | `rr4_*` | met |
| latch_offset (own row, 20 samples) | 5 mV | 2.26 to 3.31 | five corners | met |
| latch_offset_budget (own row, 20 samples) | 3 mV | 3.31 (ss 85 C), 3.24 (ff 85 C) | | open |
| SAE to Q | | 0.68 ns | ss 85 C, `readpath_latch` | printed |
| CLK to local wordline | | 0.98 ns | ss 85 C, `logic_control` | printed |
| sense_margin, calibrated | at least 25 % | pass codes 8, 7, 12 and 3 in one search | every corner | open |
| logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations | 0, 0 ns, 0 ns, 0 | 0, 1.85, 0.10, 0 | `fsm` and `flow` benches | met |
| retention_current, wake_errors, idle_read, the array_write rows | | | CI run | see the CI run |
| model_access, logic_bench | | not built yet | | open |

## Interface

| Pin | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access, 100 MHz; keep it high at least 3.5 ns |
| RST_N | in | asynchronous reset, low active; its release starts calibration |
| CS, WE | in | select and write enable, sampled at the rising edge |
| A[5:0] | in | word address, A[5:2] row and A[1:0] column |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read; slice 0's bit shows the compares during calibration |
| PD | in | static; 1 switches the periphery off while the array keeps its data |
| TRIM_OVR, TRIM[3:0] | in | static; TRIM_OVR = 1 applies TRIM in place of the calibrated code |
| DONE | out | 1 once the reference is set, 52 clock edges after the reset release (12 under the trim override); accesses are ignored before it |
| CODE[3:0] | out | the code in use |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy and
pytest, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (for the
FSM's flow), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command,
which judges every bench against the specification's rows. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

On a fresh machine:

```
make checkerboard               # the main job: one whole-macro checkerboard run at tt, 27 C
make test                       # what CI runs: FSM build, pytest, signoff run of every row, pending list
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and `FLOW_HOME` the flow scripts' `flow`
folder. `bash .ci/run` installs pytest and NumPy and then runs `make test`. Each bench target runs
one corner at that corner's own temperature (`CORNER=ss TEMP=85` for the slow corner at 85 C):
`make energy`, `make retention CORNER=ff`, `make idle CORNER=ff`, `make wake CORNER=ff`,
`make margin` (eight mismatch samples) and `make blocks`, which runs every block bench under
`benches/blocks/` at the typical corner with plain ngspice. `make -f mk/fsm.mk fsm-reset` and
`fsm-flow` run the FSM's reset test and its OpenROAD flow. The block benches also run at any
corner through signoff, for example `signoff sim signoff/anicol.toml readpath_latch --corner ss`,
and `make crossings` runs each block's shortest bench at the four crossings of the
specification's ranges (see below).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `anicol.sp` is the top cell, `anicol_levels.sp` includes the levels above the leaf cells |
| `rtl/` | the calibration FSM |
| `benches/logic/` | the FSM's reset test in Icarus and its OpenROAD flow script |
| `benches/` | whole-macro decks run by signoff; `benches/blocks/` block benches; `benches/generated/` stimulus written by `benchlib/sequences.py` |
| `benchlib/` | stimulus generation and the figures computed in Python |
| `tests/` | pytest cases for the figure code and the stimulus |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design notes, design review table and design failures |

## Simulation cost

signoff gives every ngspice run one thread, and runs eight side by side on an 8-core machine. The
settings of every run are Gear integration, reltol 5e-4, trtol 14, the KLU solver, a 0.1 ns step
limit and a start from initial conditions on the cells and the periphery's latches. The figures
below are ngspice's own analysis time in the CI rehearsal of e53034a, whose benches equal this
commit's (its circuits differ in REN's driver alone).

| Bench | Circuit | Runs in CI | CPU of one run | Newton iterations |
|---|---|---|---|---|
| checkerboard | whole macro, 1.245 us, 122 clock cycles | 6 | 2809 s (ss 85 C) to 3286 s (ff) | 80,321 to 95,885 |
| energy | whole macro, 275 ns | 1 | 735 s | 21,417 |
| retention | whole macro, 300 ns powered down | 2 (one with the planted fault) | 206 s | 6,106 |
| margin | slice 0 with the control, about 1200 MOSFETs, 57 clock cycles | 40 | 393 s (median of 22) | about 38,600 |

The macro holds 3875 MOSFETs (control 745, row decoder with the local drivers 384, each slice 643).
The calibration takes 52 cycles, so it is most of the margin bench and about 40 % of a checkerboard.
signoff starts the runs of the specification's rows first, so the project's wake and idle runs
come last. Neither CI rehearsal of this design ran to its end (see the design failures), so the wall time of a whole CI run is not known; from the runs above it is about 100 minutes.

## Runs at the crossings

The table below is that of the first repairs. The crossings have not been run on the second pass
(divided wordlines, the new conveyor, rail, preamplifier and latch, the gated control), so they
stand as an open item (`crossings_second_pass` in `signoff/pending`). Each block's shortest bench
ran once outside CI at the crossings of the specification's ranges, with `make crossings`
(schematic, one thread a run). The design has no resistors or capacitors
from the kit, so there is no passives-against-transistors case. The logic, row decoder, cell,
power switch, conveyor and DAC benches ran on commit ba11a5c, whose blocks are unchanged since
apart from the column mux's write-only BLB halves, and ``logic_control`` on commit d26b988 with
its real mux and restore loads. The latch bench ran on commit aecd230, and the rail, half-select,
write and read benches on commit 4b06f8e. None was rerun on the design as committed here, which
adds the write recovery's sinks, the equalizer's wait for WDEN and the FSM's four settling
compares; the table is that of the earlier design.

| Bench | slow, 1.08 V, 85 C | fast, 1.32 V, 0 C | fast, 1.08 V, 85 C | slow, 1.32 V, 0 C |
|---|---|---|---|---|
| logic_control: CLK to WL, WL to SAE (ns) | 1.30, 2.12 | 0.59, 0.97 | 0.85, 1.43 | 0.82, 1.38 |
| logic_control: CSEL_N after CSEL, rise and fall (ps) | 25, 37 | 21, 13 | 28, 21 | 23, 21 |
| logic_sync: reset release after the second edge (ps) | 548 | 241 | 349 | 344 |
| logic_fsm: code and cycles to DONE after the search | 10, 18.9 | 10, 18.9 | 10, 18.9 | 10, 18.9 |
| array_rowdec: wordline rise delay (ps), unselected peak (mV) | 149, 3.2 | 70, 5.6 | 102, 3.5 | 93, 4.9 |
| array_cell_read: stored-1 current at BL 0.70 V (uA) | 26.4 | 75.3 | 42.4 | 53.1 |
| array_write: errors, lowest DL (mV) | 0, -24 | 0, -30 | 0, -22 | stopped at 0.68 ns |
| array_halfsel: flips, lowest half-selected BL (V) | 0, 0.64 | 0, 0.84 | stopped at 0.38 ns | 0, 0.78 |
| array_pwr: wake-up (ns), VDDP drop at full load (mV) | 2.40, 49 | 1.13, 39 | 1.72, 43 | 1.49, 42 |
| readpath_conveyor: saturation margin (mV), cells flipped | 132, 0 | 88, 0 | 31, 0 | 202, 0 |
| readpath_dac: reference at code 8 (uA), held reference against its DC value | 10.8, 46 % | 35.0, 97 % | 18.6, 84 % | 22.8, 86 % |
| readpath_vcl: window level against RL (mV) | 10.4 | 15.6 | 16.5 | 9.9 |
| readpath_latch: offset sigma, 8 samples (mV) | 4.88 | 4.69 | 4.81 | 4.54 |
| readpath_read: read errors, cells lost | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| readpath_read: VCL and DL error at REN (mV) | 27.7, 5.9 | 63.1, 7.5 | 52.7, 5.6 | 60.3, 7.4 |
| readpath_read: DL excursion, stored 1 (mV) | 53.3 | 123.4 | 83.2 | 105.6 |

Every DAC code rose monotonically, and three findings stood. Two block benches stopped at their
start with "timestep too small" at node pd_n, where their first access came 0.3 ns after the
power switch starts from its initial conditions: ``array_write`` at slow, 1.32 V, 0 C and
``array_halfsel`` at fast, 1.08 V, 85 C. With a later first access both now end at all four
crossings with no error (runs of the benches before the write bench's six settling reads; see the
design failures). The rail error and, at the fast and cold crossings, the stored-1 excursion are
over their limits as at the corners (rows in `signoff/pending`). At slow and 85 C the DAC bench's held
reference stands at 46 % of its DC value. The calibration searches with the same held
reference, but the low value belongs with the open reference items in `signoff/pending`
(`vrefn_idle`).
