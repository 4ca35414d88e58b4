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
open (see below and `signoff/pending`). `doc/design.rst` describes the circuits, `doc/design_review.rst` the review
faults and their coverage, and `doc/failures.rst` the design failures met so far.

## Block diagram

```
 CLK RST_N CS WE A[5:0] D[3:0]                 PD  TRIM_OVR TRIM[3:0]
   |                                            |        |
   |   reset synchroniser (VDD) ---- RST_S ---->+   calibration FSM (d_cosim)
   |        | WL_CLAMP, DONE gate              |   CODE[3:0], CAL, RCELL
   v        v                                  v        |
 control: input flops, self-timed REN, WL_EN, SAE, WDEN, EQ_N, RESTORE, VCL_EN
   |                 |                        |
 row decoder 4:16    |             DAC core (replica read stack, binary legs) -> VREFN
 WL drivers, clamps  |             clamp rail generator (half-scale conveyor, keeper) -> VCL
   |                 v                        v
   +----> bit slice x4: 16 x 4 cells + replica column | bitline hold followers | 4:1 mux |
                        restore, equalize, write recovery | write driver | conveyor pair, PMOS loads |
                        reference legs | latch -> Q
 power switch: PMOS header VDD -> VDDP, PD buffer on VDD
```

## Results

The specification's limits are in `signoff/anicol.limits.toml`; rows not met stand in
`signoff/pending` with their figures. Every figure below comes from the schematic (no block is
drawn yet) and from the CI rehearsal of commit d08e378 (`bash .ci/run` on a clean clone, one
thread an ngspice run). The tree committed here differs from d08e378 in the documents, in one
comment of the DAC core, and in the `array_write` bench, whose operating-point start stopped at tt
and sf in that rehearsal; its figures come from `signoff sim` runs of this commit at the five
corners. One margin sample of the rehearsal (ss sample 7) stopped 1.8 ns after its start with
"timestep too small" and gave no value (see `signoff/pending`); every other run reached its end.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| pattern_typical: bits read wrong | 0 | 0 | tt | met |
| pattern_corners: bits read wrong | 0 | 0 at every corner | tt, ss 0 C, sf, ff, fs, ss 85 C | met |
| array_contents: stored cells wrong after each pattern | 0 | 0 at every corner | all | met |
| read_access | 5 ns | 4.90 | ss 0 C | met |
| read_access_hot | 5 ns | 5.36 | ss 85 C | open |
| read_energy | 5 pJ | 6.32 | tt | open |
| read_energy_errors | 0 | 0 | tt | met |
| retention_current, PD high with CLK stopped and CS, WE, A and D low | 1 uA | 0.624 | ff | met |
| bitline_excursion | 80 mV | 83.8 to 100.7 | every corner | open |
| sense_margin, calibrated | at least 25 % | 26.4 to 35.9 in 39 samples; ss sample 7 stopped at its start | every corner, 8 samples | open |
| sense_margin_uncalibrated (printed only) | at least 25 % | 37.4 to 46.5 in the same 39 samples | every corner, 8 samples | printed |
| calibration_cycles | 64 | 31 | every corner | met |
| model_access, logic rows | | not built yet | | open |

The project's own rows:

| Row | Limit | Figure | Status |
|---|---|---|---|
| latch_offset (sigma, 8 samples) | 5 mV | 4.72 to 4.95 at the five corners | met |
| latch_history (threshold after a 0 against after a 1) | 2 mV | 0.08 to 0.39 at the five corners | met |
| cal_pass_spread, with _hot (codes of the four passes, no mismatch) | 1 code | 0 or 1 at the six checkerboard corners: passes 3, 4, 3, 3 at tt, 4, 4, 4, 4 at ss 0 C, sf 0 C and ss 85 C, 2, 2, 2, 2 at ff 85 C and 3, 3, 3, 3 at fs 85 C | met |
| cal_pass_spread_short_high, compare_slack_short_high, short_high_reads (calibration bench, clock high 3.5 ns) | 1 code, at least 0 ns, 0 bits | 0 (4, 4, 4, 4), 4.87 ns, 0 | met |
| compare_slack, with _hot (Q0 settled before the edge that takes it) | at least 0 ns | 4.42 (ss 85 C) to 7.22 (ff 85 C) | met |
| vcl_drop (whole macro) | 10 mV | 11.7 to 21.0 at the six checkerboard corners | open |
| dl_offset (whole macro) | 5 mV | 2.09 to 4.98 at the six checkerboard corners (4.98 at ss 0 C) | met |
| rail_level (VCL at REN after a write, `readpath_read`) | 10 mV | 34.3 (sf 0 C), 12.3 (ff 85 C), 52.2 (ss 85 C) | open |
| data_line_at_ren (DL against VCL at REN) | 5 mV | 1.53 (sf 0 C), 3.99 (ff 85 C), 3.59 (ss 85 C) | met |
| half_selected_cells | 0 | 0 at sf 0 C, ff 85 C and ss 85 C | met |
| conveyor_saturation, array_write rows, write_dl_undershoot | at least 0 mV, 0, at least -100 mV | met at the five corners; conveyor margin 36.1 to 226 mV, lowest DL after a write -26 to -32 mV | met |
| idle_read (reads after a 1 us stopped clock) | 0 | 0 at ff and fs | met |

The read energy splits as control 2.10 pJ, slices (mux, conveyors, latch, hold followers and
the write recovery) 3.77 pJ, DAC core and clamp rail 0.29 pJ and row decoder 0.14 pJ a read.
The write recovery's sinks, which keep a write from lifting the clamp rail, brought the
excursion down from 97 to 124 mV and met the data-line rows, at 0.2 pJ of read energy (see
`doc/failures.rst`).

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which
judges every bench against the specification's rows. Only a run whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine:

```
make checkerboard               # the main job: one whole-macro checkerboard run at tt, 27 C
make test                       # what CI runs: FSM build, pytest, signoff run of every row, pending list
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. `bash .ci/run` installs pytest and NumPy
and then runs `make test`. Each bench target runs one corner at that corner's own temperature
(`CORNER=ss TEMP=85` for the slow corner at 85 C): `make energy`, `make retention CORNER=ff`,
`make idle CORNER=ff`, `make calibration CORNER=ss` (the search with the clock high for 3.5 ns), `make margin` (eight mismatch samples) and `make blocks`, which runs every
block bench under `benches/blocks/` at the typical corner with plain ngspice. The block benches
also run at any corner through signoff, for example
`signoff sim signoff/anicol.toml readpath_latch --corner ss`, and `make crossings` runs each
block's shortest bench at the four crossings of the specification's ranges (see below).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `anicol.sp` is the top cell, `anicol_levels.sp` includes the levels above the leaf cells |
| `rtl/` | the calibration FSM |
| `benches/` | whole-macro decks run by signoff; `benches/blocks/` block benches; `benches/generated/` stimulus written by `benchlib/sequences.py` |
| `benchlib/` | stimulus generation and the figures computed in Python |
| `tests/` | pytest cases for the figure code and the stimulus |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design notes, design review table and design failures |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access, 100 MHz; keep it high at least 3.5 ns, for accesses and the calibration alike |
| RST_N | in | asynchronous reset, low active; its release starts calibration |
| CS, WE | in | select and write enable, sampled at the rising edge |
| A[5:0] | in | word address, A[5:2] row and A[1:0] column |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read; slice 0's bit shows the compares during calibration |
| PD | in | static; 1 switches the periphery off while the array keeps its data. Stop CLK and hold CS, WE, A[5:0] and D[3:0] low while PD is high; the retention current is specified only so |
| TRIM_OVR, TRIM[3:0] | in | static; TRIM_OVR = 1 applies TRIM in place of the calibrated code |
| DONE | out | 1 once the reference is set; accesses are ignored before it |
| CODE[3:0] | out | the code in use |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Simulation cost

One-thread CPU of each run (ngspice's own analysis time, eight runs side by side on an 8-core
machine), with the whole-macro settings: trapezoidal integration, reltol 5e-4, the KLU solver,
`xtrtol=7`, a 0.1 ns step limit and a start from initial conditions on the cells and the
periphery's latches. The figures come from the CI rehearsal of d08e378. The same machine has run
the same runs up to about twice as slowly on other days (the energy run's 15,597 iterations took
732 s in the rehearsal of a7756d1), so count iterations rather than seconds.

| Bench | Circuit | Runs | CPU of one run | Newton iterations |
|---|---|---|---|---|
| checkerboard | whole macro, 1035 ns, 103 clock cycles | 6 (tt, ss, ff, sf, fs, ss at 85 C) | 1460 (ss 85 C) to 1779 s (ff) | 68,493 to 83,280 |
| calibration | whole macro, search with the clock high 3.5 ns and two reads | 1 (ss) | 483 s | 23,140 |
| energy | whole macro, 235 ns | 1 (tt) | 351 s | 15,764 |
| retention | whole macro, 0.72 us | 1 (ff), and again under the planted fault | 743 s | 34,071 |
| idle | whole macro, calibration, writes, 1 us stopped clock, reads | 2 (ff, fs) | 1043 and 1048 s | 49,701 and 50,245 |
| margin | slice 0 with its periphery, row 0 and the replica column (the other rows as bitline load), calibration and reads, then the current points | 40 (5 corners, 8 samples) | 144 to 175 s (39 samples; one stopped) | 24,387 to 27,383 |
| readpath_read | four slices' read path, 16-cell columns | 3 | | 40,499 to 44,318 |

The rehearsal of `bash .ci/run` on a clean clone took 65 minutes of wall time (3925 s; pytest beside signoff, the planted fault last), against
the 30 aimed at (see `signoff/pending`, `ci_time`). The margin bench's transient carries rows 1 to
15 of its slice as their junction load on the bitlines, since they never open there, and only its
current points hold their cells; that took 360 of the transient's MOSFETs out and about a fifth of
its CPU (two tt samples, 201 and 205 s against 259 and 268 s, run side by side with other benches).

## Runs at the crossings

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges,
with `make crossings` (schematic, one thread a run). The design has no resistors or capacitors
from the kit, so there is no passives-against-transistors case. The logic, row decoder, cell,
power switch, conveyor and DAC benches ran on commit ba11a5c, whose blocks are unchanged since
apart from the column mux's write-only BLB halves, and ``logic_control`` on commit d26b988 with
its real mux and restore loads. The latch bench ran on commit aecd230, and the rail, half-select,
write and read benches on commit 4b06f8e. None was rerun on the design as committed here, which
adds the write recovery's sinks, the equalizer's wait for WDEN and the calibration repair (the
DAC core run through the calibration, its code latches, the latches' input holds, REN's fixed load
and the FSM's bit-by-bit passes); the table is that of the earlier design.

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
(`vrefn_idle`, `wake_override`).
