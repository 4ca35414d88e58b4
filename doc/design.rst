Anicol design notes
===================

These notes describe the macro as it is built now, in first-cut transistors. Figures quoted here
come from the block benches under ``benches/blocks/`` at the corner named, on the schematic.

Array
-----

Each of the four bit slices holds 16 rows by 4 columns of a 6T cell (pull-down 0.30/0.13 um, access
0.20/0.13 um, pull-up 0.15/0.13 um) and a replica column of 16 cells. The cell's node on the BL side
is ``bitb``; a stored 1 holds it low, so a 1 sinks current from BL when it is read. At tt the cell
sinks 48.7 uA with BL at 0.70 V (``array_cell_read.sp``), 27.1 uA at ss and 66.6 uA at ff. Four
replica cells wired to hold 1, each on its own wordline, and one holding 0 serve the calibration;
only slice 0's are used, and the rest of every replica column is idle load.

A word is one bit in each slice. The row decoder takes A[5:2] (static 4 to 16, NAND predecode,
inverter-chain drivers) and the 4:1 column mux takes A[1:0].

Read
----

The column mux joins the selected BL to the slice's data line DL. DL is the source of an NMOS
common-gate conveyor (15/0.5 um, gate at VDDP) whose drain OUT sits on a PMOS load; a second
conveyor carries the reference current from RL into an identical load at OUTR. The cell current
flows from the load through the conveyor into the bitline, so the bitline moves only by about
I/(gm + gmb). When SAE rises, a StrongARM latch compares OUT with OUTR and a set-reset latch holds
Q until the next read. A 1 pulls OUT below OUTR and reads as 1.

Every line that must pass the clamp level uses the conveyor's 0.5 um channel, because the LV NMOS
threshold falls with length: the mux NMOS is 20/0.5 um (W/L 40). The mux NMOS couples its gate edge
into BL and DL, so each has a 7/0.13 um dummy on the opposite phase. Restore switches, transmission
gates of a 1/0.5 um NMOS and a 1/0.13 um PMOS, tie every idle line to the clamp rail VCL. The rail
comes from a half-scale copy of the conveyor that sinks I_ref/2, so VCL sits at the level that the
conveyor takes at the reference current (0.81 V at tt), and a keeper of about 0.1 uA holds it
while the clock is stopped.

The loads, the reference legs and the bleeds (I_ref/2 on DL and on RL) draw current only while REN
is high. SAE stays high from its rise until the start of the next access, so the latch's
precharge happens while the loads hold OUT and OUTR.

Access timing at tt and ss, in ns after the rising clock edge (``logic_control.sp``):

========== =========== ===========
Signal     tt          ss
========== =========== ===========
REN        0.63-2.54   0.97-3.71
CSEL       0.66-2.58   1.03-3.76
WL_EN      0.85-2.42   1.27-3.51
SAE rises  2.16        3.12
WDEN       0.61-2.88   0.94-4.16
RESTORE    low 0.64-3.25 low 0.99-4.66
========== =========== ===========

The clock must stay high for at least 3.5 ns, because the self-timed pulses end a fixed delay
after the falling clock edge.

Reference and calibration
-------------------------

The DAC core draws a unit current through a copy of the cell's read stack behind a copy of the
conveyor, mirrors it through PMOS legs of 1, 2, 4 and 8 units on a base of 8 into one NMOS diode,
and sends the diode's gate VREFN to an output leg in every slice, so
I_ref = I_u (8 + CODE) with I_u near I1/40. The core's PMOS legs are switched at their sources
and its NMOS diode at its drain, so both gates are held between reads.

At reset release the FSM (``rtl/anicol_cal.sv``), clocked on the falling edge, runs one settling
compare and then four successive-approximation passes of four compares, one for each replica 1
cell. In a compare slice 0 reads one replica 1 cell and the replica 0 cell together against 2.5
reference legs, so the search lands at I_ref = 0.4 (I1 + I0). The four codes are averaged with
rounding and DONE rises 19 clock edges after the release. With TRIM_OVR high the search is skipped
and DONE rises after one settling compare.

Write
-----

The cross-coupled write driver pulls DL (to write a 1) or DLB low while its PMOS pair pulls the
other line to VDDP through the mux. The column's restore switches are off during the access; after
the wordline falls, a PMOS equalizer joins BL and BLB and the restore switches return both to VCL.

Power-down and reset
--------------------

A PMOS header (200/0.3 um) feeds the periphery from VDD, and PD turns it off. The array, the
wordline clamps, the PD buffer and a two-flop reset synchroniser stay on VDD. The synchroniser is
set while RST_N is low or PD is high and releases the control and the FSM on the second rising
clock edge after both are released; until then the wordline clamps hold every wordline low and
DONE is held low from the VDD side.

Departures from the plan
------------------------

* The clamp rail generator is a half-scale replica with an I_ref/2 sink rather than a tenth-scale
  one, because a tenth of I_ref could not take back the charge that each read leaves on the lines.
* The bleeds are I_ref/2 rather than I_ref/3, which holds a 0 read about 12 mV lower at ff.
* The restore switches are transmission gates, and the mux has charge-compensation dummies (see
  ``doc/failures.rst``).
* The FSM acts on the falling clock edge, so that each compare's result is taken and the next code
  set between two accesses, one compare a cycle.
