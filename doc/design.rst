Anicol design notes
===================

These notes describe the macro as it is built now, on the schematic. Figures quoted here
come from the block benches under ``benches/blocks/`` at the corner named, on the schematic.

Array
-----

Each of the four bit slices holds 16 rows by 4 columns of a 6T cell (pull-down 0.30/0.13 um, access
0.20/0.13 um, pull-up 0.15/0.13 um) and a replica column of 16 cells. The cell's node on the BL side
is ``bitb``; a stored 1 holds it low, so a 1 sinks current from BL when it is read. At tt the cell
sinks 48.7 uA with BL at 0.70 V (``array_cell_read.sp``), 27.1 uA at ss and 66.6 uA at ff. Four
replica cells wired to hold 1, each on its own wordline, and one holding 0 serve the calibration;
only slice 0's are used, and the rest of every replica column is idle load.

A word is one bit in each slice, and the cells of a word share one local wordline. The row
decoder takes A[5:2] and the 4:1 column mux takes A[1:0].

Rows
----

The wordlines are divided. The control predecodes A[3:2] and A[5:4] ahead of its flops, and
sixteen NAND2 gates beside the array make the global wordlines ``wl_n0`` to ``wl_n15``, static
and active low for the whole cycle. Each row has four local drivers (``anicol_lwl``), a NOR2 of
the global wordline and a column enable ``WL_EN_N0`` to ``WL_EN_N3`` from the control, which also
carries the access timing. A local wordline reaches the four cells of one word, one in each slice,
so a read or a write opens exactly four cells and no cell is half-selected. Each local wordline has
its own 0.5/0.13 um clamp on VDD, which WL_CLAMP holds through power-down and until the reset
release, as the first cut's wordline clamps did.

The first cut opened a row of 16 cells in every slice. The twelve half-selected cells each sank
about 30 uA through the restore switches, and the followers, flags and bitline sinks that later
carried that current cost 1.46 pJ a read. All of them are gone.

Read
----

The column mux joins the selected BL to the slice's data line DL. DL is the source of an NMOS
common-gate conveyor (30/0.5 um in two fingers, gate at VDDP) whose drain reaches OUT through an
8/0.13 um PMOS switch that is on only while REN is high. OUT sits on a 3/0.3 um PMOS load with its
gate at VSS and its source on VDDP, always on, so it holds OUT at VDDP between reads. A second
conveyor carries the reference current from RL into an identical load at OUTR. The cell current
flows from the load through the conveyor into the bitline, so the bitline moves only by about
I/(gm + gmb), with gmb near 9 % of gm at these source levels. A 1 pulls OUT below OUTR and reads
as 1.

Every device that must pass the clamp level uses the conveyor's 0.5 um channel, because the LV
NMOS threshold falls with length. The mux NMOS is 10/0.5 um in two fingers. Each BL has a 5/0.5 um
dummy on the opposite phase, and DL one 5/0.5 um dummy gated by REN_N, which a 0.6/0.25 um PMOS
dummy gated by REN balances. Restore switches, transmission gates, tie every idle line to the clamp
rail VCL.

The rail generator is a half-scale copy of the conveyor (15/0.5 um) that sinks nine DAC units,
half of the bleed plus I_ref. VCL therefore stands where DL stands when the cell current equals the
reference, and a stored 1 and a stored 0 move DL by about the same amount in opposite directions.
In ``readpath_conveyor`` DL moves by -42.5 mV for a stored 1 and +36.6 mV for a stored 0 at
ff 85 C, and by -25.8 and +24.3 mV at ss 0 C. A keeper of one 0.15/0.6 um device holds VCL near
its level whenever PD is low, with or without the clock.

During a read the selected column's BLB reaches DLB through the mux, and a stored 0 pulls it down.
A 2/0.5 um follower from VDDP, behind a header gated by REN_N, holds DLB in the read window, so the
rail does not pay that charge back after the read.

The reference legs and the bleeds (0.8 I_ref on DL and on RL) draw current only while REN is
high, and they start only once RESTORE has let go of DL and RL. SAE stays high from its rise until
the start of the next access, so the latch's precharge happens while OUT and OUTR are cut from the
conveyors.

OUT and OUTR reach the StrongARM latch through a differential preamplifier that REN switches on
(tail 0.6/2.5 um, pair 30/0.6 um in six fingers, 0.75/0.8 um PMOS loads, about 20 to 35 uA, a gain
of 3.8 to 5.1). It keeps the latch's kick off OUT and OUTR and divides the latch's own offset by
its gain. The latch has a 4/0.13 um tail, a 4/0.13 um input pair and 3/0.25 um NMOS and 1/0.13 um
PMOS regenerative devices, and drives Q through one inverter from its set-reset latch. In
``readpath_latch`` over 20 fixed-seed samples the offset sigma of preamplifier and latch together
is 2.26 to 2.84 mV at tt, ss 0 C, sf 0 C and fs 85 C, and 3.31 and 3.24 mV at ss 85 C and ff 85 C.
SAE to Q is 0.68 ns at ss 85 C on a 10 mV input. Between reads two 4/0.13 um PMOS switches gated
by REN tie OUT and OUTR to VDDP, because the preamplifier pair's channel charge lifted OUT about
15 mV above the supply at ff when it left through the gates after REN fell.

Control
-------

The control latches its access request (CS once DONE is high, or the FSM's CAL) while CLK is low,
and only a cycle with a request clocks its 18 flops and the timing chain. In a cycle with CS low
only the clock pin buffer and the gate's latch switch, which costs 0.03 pJ at tt in the energy
bench against 0.72 pJ before. The column, the row pair and the operation are decoded from the pins
ahead of the flops, so the flops hand the access its enables with no decode after them. Two taps
start the access. An early one, two inverters behind the gated clock, opens CSEL, REN and the
restore gap, and the start tap, 0.27 um of delay cell later, opens the column enable of the local
wordline. The local wordline rises 0.64 ns after CLK at tt and 0.98 ns at ss, 1.08 V, 85 C
(``logic_control``), against 1.30 ns for the first cut's wordline.

The wordline window ends at the sense tap for a read and a write alike, because at sf and 0 C a
write needs about 1.1 ns to take BL from the clamp level to ground. A read's CSEL ends at the close
tap. A write's CSEL stays on to the finish tap, through the equalizer and the write recovery below,
so RESTORE holds DL when the mux closes and the recovery returns BL and BLB with DL and DLB. WDEN
falls at the release tap and EQ_N waits for it. The rail generator runs from the rising edge of an
access to the sense tap after the falling edge, and rests in an idle cycle, where the keeper holds
VCL. The clock must stay high for at least 3.5 ns, because the self-timed pulses end a fixed
delay after the falling clock edge.

Reference and calibration
-------------------------

The DAC core draws a unit current through a copy of the cell's read stack behind a copy of the
conveyor, mirrors it through PMOS legs of 1, 2, 4 and 8 units on a base of 8 into one NMOS diode,
and sends the diode's gate VREFN to an output leg in every slice, so
I_ref = I_u (8 + CODE) with I_u near I1/40. The core's PMOS legs are switched at their sources
and its NMOS diode at its drain, so both gates are held between reads.

At reset release the FSM (``rtl/anicol_cal.sv``), clocked on the falling edge, first runs ten
settling compares at code 8, back to back, with their results ignored. The DAC core drives VREFN
only while REN is high, and VREFN needs 8 to 10 such windows to rise from 0 V, so the search starts
on a settled reference. Four successive-approximation passes of four compares follow, one for each
replica 1 cell. In a compare slice 0 reads one replica 1 cell and the replica 0 cell together
against 2.5 reference legs, so the search lands at I_ref = 0.4 (I1 + I0). Each compare of the
search is followed by a cycle without one, and the FSM takes Q0 at the falling edge of that second
cycle, 15 ns after the compare's rising edge. Taken at the compare's own falling edge, 5 ns after
it, Q0 was late at ss and 85 C, where it settled up to 6.08 ns after the edge. At the end of each
pass its code stays on CODE for one cycle without a compare, which is where the whole-macro benches
read pass1_code to pass4_code. The four codes are averaged with rounding to nearest, and four more
compares run on the average before DONE rises, because the held VREFN still carries the last
compare's code (in a margin run at tt the first read saw a reference 6 % above the settled one
without them).

============================== ====== ============ =================
Step                           Cycles CAL          CODE
============================== ====== ============ =================
release to the FSM's start     2      low          8
settling compares              10     high         8
compare and wait, 16 of them   32     high, low    trial code
pass code shown, 4 of them     4      low          pass code
average settled                4      high         average
============================== ====== ============ =================

DONE therefore rises 52 clock edges after the release, against the specification's 64. The
checkerboard prints compare_slack_ns, the sampling edge less the latest Q0 settling of any sampled
compare, and the compare_slack row holds it at 0 or more at ss and 85 C.

With TRIM_OVR high at the release the search is skipped, the ten settling compares run on TRIM, and
DONE rises 12 clock edges after the release. TRIM_OVR and TRIM are sampled at falling edges only,
so between accesses. A change of TRIM under the override, or of TRIM_OVR once DONE is high, drops
DONE at the next falling edge and runs the settling compares on the new code, and the search too
if TRIM_OVR fell, before DONE rises again. The reset test (``benches/logic/fsm.py``) runs the RTL in
Icarus from power-up through a search, the override and a power-down, with and without a clock
before reset, and counts every unknown output bit (logic_reset).

Write
-----

The cross-coupled write driver pulls DL (to write a 1) or DLB low while its PMOS pair pulls the
other line to VDDP through the mux. The column's restore switches are off during the access. After
the wordline falls and WDEN is low, the equalizers join the pair, and DL and DLB followers from
VDDP with sinks of ten DAC units (a copy of the rail generator at its own current density) bring
DL, DLB and, through the mux that stays on, BL and BLB back to the clamp level before RESTORE. The
sinks stay on about 0.4 ns past RESTORE for the followers' drain tails, and RL joins DL in the
recovery, since it floats through a write.

Power-down and reset
--------------------

A PMOS header (200/0.3 um) feeds the periphery from VDD, and PD turns it off. The array, the
wordline clamps, the PD buffer and a two-flop reset synchroniser stay on VDD. The synchroniser is
set while RST_N is low or PD is high and releases the control and the FSM on the second rising
clock edge after both are released; until then the wordline clamps hold every wordline low and
DONE is held low from the VDD side.

Departures from the architecture
--------------------------------

* The global wordlines are static NAND2 gates, and the local NOR2 drivers, timed by the column
  enables, drive the cells. There is no inverter chain, which saves two stages on the way from
  the clock to the wordline.
* The conveyor loads have no headers. They stay on and hold OUT and OUTR at VDDP between reads,
  and REN_N switches only the drain switches.
* The bleeds are 0.8 I_ref rather than I_ref/3, which shortens the time constant of a 0 read.
* The restore switches and equalizers are transmission gates, and the mux has charge-compensation
  dummies (see ``doc/failures.rst``).
* The FSM acts on the falling clock edge, and a compare of the search is followed by a cycle
  without one, so that its result is taken 15 ns after the compare's rising edge.
