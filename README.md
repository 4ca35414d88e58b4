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
`signoff/pending` with their figures. All figures come from the schematic (no layout is drawn yet) in one run of `make test` on a clean
clone of commit 3534ab0 ("CI run" below), except where a row names a block bench. That run was
stopped after every checkerboard, energy and retention run and 24 of the 40 margin runs (tt, ss
and ff) had ended, so the sf and fs margin samples are not in it. A dash means that the run at
that corner stopped with ngspice's "timestep too small" before the figure, which
is the main open problem of this first cut.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| pattern_typical: bits read wrong | 0 | - (run stopped at 2.98 of 3.02 us) | tt | open |
| pattern_corners: bits read wrong | 0 | 0 / 0; - at tt, ss, ss 0 C, ff, fs | sf / ss 85 C | open |
| array_contents: stored cells wrong after each pattern | 0 | 0 / 0 | sf / ss 85 C | open |
| read_access | 5 ns | 5.23 (3.89 at sf); - at ss 0 C | ss 85 C | open |
| read_energy | 5 pJ | 4.81 | tt | met |
| retention_current | 1 uA | - (run stopped at 0.40 us, in the wake-up) | ff | open |
| bitline_excursion | 80 mV | 160 / 225 | sf / ss 85 C | open |
| sense_margin, calibrated | at least 25 % | 32.1 to 41.0 in the samples that ran; three sf samples -100 to -231 (bench fault, below) | tt, ss, ff, sf | open (a quarter of the runs stopped) |
| sense_margin_uncalibrated (printed only) | 25 % | 35.0 to 38.7 (current figure code on that run's waveforms) | tt (samples 1, 2, 5) | stretch |
| calibration_cycles | 64 | 19 / 19 | sf / ss 85 C | open |
| model_access, logic rows | | not built yet | | open |

Other figures of the same run: the selected bitline swings 216 mV at sf and 314 mV at ss 85 C;
the calibrated codes are 7 to 9 at tt. The read path alone (`benches/blocks/readpath_read.sp`, one
slice at code 8) moves DL by 58 and 59 mV at tt, 52 and 30 mV at ss and 72 and 85 mV at ff for a
stored 1 and a stored 0, so the whole macro adds to the excursion something that the block bench
does not have; that is open. The sf and fs margin samples were run afterwards on their own
(`signoff sim ... margin --corner sf,fs`): five sf samples give 34.6 to 39.0 %, three give -100 to
-231 % because cells flip while the bench holds BL and BLB at the rail for the cell-current points,
which is harsher than a read (their two real reads were right), and half of the fs runs stop with
"timestep too small".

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
`make idle CORNER=ff`, `make margin` (eight mismatch samples) and `make blocks`, which runs every
block bench under `benches/blocks/` at the typical corner with plain ngspice. The block benches
also run at any corner through signoff, for example
`signoff sim signoff/anicol.toml readpath_latch --corner ss`.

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
| CLK | in | rising edge starts an access, 100 MHz; keep it high at least 3.5 ns |
| RST_N | in | asynchronous reset, low active; its release starts calibration |
| CS, WE | in | select and write enable, sampled at the rising edge |
| A[5:0] | in | word address, A[5:2] row and A[1:0] column |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read; slice 0's bit shows the compares during calibration |
| PD | in | static; 1 switches the periphery off while the array keeps its data |
| TRIM_OVR, TRIM[3:0] | in | static; TRIM_OVR = 1 applies TRIM in place of the calibrated code |
| DONE | out | 1 once the reference is set; accesses are ignored before it |
| CODE[3:0] | out | the code in use |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Simulation cost

One-thread wall time of each run, measured in the "CI run" named under Results (eight runs side by
side on an 8-core machine, so close to CPU time):

| Bench | Circuit | Runs | Time of one run |
|---|---|---|---|
| checkerboard | whole macro, 3.0 us, 89 clock cycles | 7 (tt, ss, ff, sf, fs, ss at 0 C and at 85 C) | 54 to 57 min |
| energy | whole macro, 0.23 us | 1 (tt) | 11.6 min |
| retention | whole macro, 0.6 us | 1 (ff) | 6.3 min to where it stopped (0.40 us) |
| margin | slice 0 with its periphery, 0.34 us | 40 (5 corners, 8 samples) | 8.1 to 9.2 min |

A five-cycle run of the whole macro at tt took 736 s of CPU with ngspice's defaults for XSPICE
(about 100 s a cycle, against the plan's 15 to 30 s); with the KLU solver and `xtrtol=7` a cycle
takes about 35 s. One checkerboard run therefore exceeds the 30 minutes that the plan allowed, at
54 to 57 minutes. From these times the whole of `make test` takes an estimated 80 to 90 minutes on
8 cores (`signoff run -j 8`); the CI run above was stopped before its end, so no full wall time has
been recorded yet.
