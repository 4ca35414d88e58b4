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

A word is one bit in each slice. The row decoder takes A[5:2] (static 4 to 16, NAND predecode,
inverter-chain drivers) and the 4:1 column mux takes A[1:0].

Read
----

The column mux joins the selected BL to the slice's data line DL. DL is the source of an NMOS
common-gate conveyor (15/0.5 um, gate at VDDP) whose drain reaches OUT through a PMOS switch that
is on only while REN is high, and OUT sits on a PMOS load (2.6/0.3 um, gate at VSS, 12 um header).
A second conveyor carries the reference current from RL into an identical load at OUTR. The cell
current flows from the load through the conveyor into the bitline, so the bitline moves only by
about I/(gm + gmb). When SAE rises, a StrongARM latch compares OUT with OUTR and a set-reset latch
holds Q until the next read. A 1 pulls OUT below OUTR and reads as 1.

Every device that must pass the clamp level uses the conveyor's 0.5 um channel, because the LV
NMOS threshold falls with length. The mux NMOS is 10/0.5 um in two fingers. A PMOS-led mux was
considered and dropped, because at ss and 0 C a PMOS passes 0.16 to 0.36 uA/um at the clamp level
against 4.2 uA/um for the NMOS. Each BL has a 5/0.5 um dummy on the opposite phase, and DL one
5/0.5 um dummy gated by REN_N, which a 0.6/0.25 um PMOS dummy gated by REN balances. Besides them
and its wire, REN carries only a fixed gate load in the DAC core (6.9 um NMOS and 3.6 um PMOS),
and the core's enable and the latches' input holds take REN_N. In the first ns of a read DL swings
by several mV as the mux, the dummies and the cell act on it, so REN's crossing of half the supply
has to fall where DL stands near VCL at every corner: early enough at fs and 85 C to come before
the cell's pull, late enough at ss and 0 C to come after the PMOS dummy's kick. The fixed load
sets that time (design failures, "Data line at REN after the calibration repair").

Restore switches, transmission gates, tie every idle line to the clamp rail VCL, which a half-scale
copy of the conveyor holds at the conveyor's own level.

The half-selected cells of a read must not draw their current from that rail. Each bitline has a
follower of its own (``anicol_hold``, a 16/0.5 um copy of the conveyor with its gate at VDDP)
behind a header that is on while a wordline of the slice is up and the column is idle. A loaded
line then sits near the conveyor's level and takes its current from VDDP. After a write, the
written column's followers, a DL follower and transmission-gate equalizers bring the lines back to
the clamp level before RESTORE. On its own a follower with no load would rise above VCL and push
its current into the rail, which can sink only I_ref/2. Each followed line therefore has a sink of
eleven DAC units during the recovery (one pair a slice for the bitlines, steered to the written
column, and one on each of DL and DLB), so that follower and sink form a copy of the rail
generator at its own current density. The sinks stay on about 0.4 ns past RESTORE, because the
followers' drain nodes still drain into the lines once their headers open, and RL joins DL in the
recovery, since it floats through a write.

The loads, the reference legs and the bleeds (0.8 I_ref on DL and on RL) draw current only while REN
is high, and the legs and bleeds start only once RESTORE has let go of DL and RL. The bleeds keep
the conveyor's time constant short for a stored 0, where only they flow. SAE stays high from its
rise until the start of the next access, so the latch's precharge happens while OUT and OUTR are cut
from the conveyors. Once the latch has decided and REN is low, two PMOS switches hold OUT and OUTR
at VDDP until the next read, so every read starts from the same level whatever the last decision
was. Left floating, they kept the charge that a decision kicked onto them, and the next threshold
moved 12.9 mV towards the last result at tt. With the hold and 1.5 um precharge devices on the
latch's outputs the threshold moves 0.08 to 0.39 mV at the five corners (``readpath_history`` in
the CI rehearsal of d08e378, schematic, row ``latch_history``).

The latch has a 1/0.13 um tail, an input pair of 24/0.13 um and regenerative devices of 8/0.5 um
(NMOS, two fingers) and 3/0.5 um (PMOS); the internal nodes of the pair are precharged with the
outputs. A larger, longer input pair lowers the offset, but its channel charge kicks OUT and OUTR
at each SAE edge, and a faster core with 0.25 um regenerative devices and Q driven from the
sense inverters read every 0 after a 1 wrong at ss and 0 C in the whole macro. Both are recorded
in ``doc/failures.rst``.

The control registers CS (gated by DONE), WE, A[5:0], D[3:0] and the FSM's CAL in 13 flops on the
pins, clocked from the inverted clock, and decodes after them in one flat level. It holds 591
MOSFETs of the macro's 4255 (3815 without the hold cells), counted from the netlists. The access is timed by a self-timed chain
from the clock. The wordline window ends at SAE for a read and a write alike, because at sf and 0 C
a write needs about 1.1 ns to take BL from the clamp level to ground. CSEL and CSEL_N come from
matched drivers sized to their measured loads (within 5 ps of each other at ss 0 C in a copy of the
energy deck; 15 to 37 ps apart in ``logic_control.sp``, which has no hold gates on CSEL_N), WDEN
falls after CSEL, EQ_N falls after WDEN, and the equalizer window after a write is long enough for
EQ_N to reach 0 V. Times after the rising clock edge, from ``logic_control.sp`` with the real mux
and restore loads at tt and at ss (1.08 V, 0 C) on the schematic:

=========== ======= =======
Signal      tt      ss 0 C
=========== ======= =======
WL_EN       0.67    1.01
SAE rises   2.18    3.07
WDEN falls  2.97    4.10
EQ_N falls  3.16    4.41
EQ_N rises  3.66    5.01
=========== ======= =======

The wordline-to-SAE delay is one setting of the control (``sense_wc``), chosen at ss and 0 C,
where a shorter one lost reads. The clock must stay high for at least 3.5 ns, because the
self-timed pulses end a fixed delay after the falling clock edge. The calibration needs no more,
since the FSM takes each compare's Q0 at the next rising edge; the calibration bench runs the
search and two reads with the clock high for 3.5 ns.

Reference and calibration
-------------------------

The DAC core draws a unit current through a copy of the cell's read stack behind a copy of the
conveyor, mirrors it through PMOS legs of 1, 2, 4 and 8 units on a base of 8 into one NMOS diode,
and sends the diode's gate VREFN to an output leg in every slice, so
I_ref = I_u (8 + CODE) with I_u near I1/40. The core's PMOS legs are switched at their sources
and its NMOS diode at its drain, so both gates are held between reads. From the reset release
until DONE the control holds CALRUN high and the core runs without a break, so VREFN settles on
each code; after DONE it runs only while REN is high. VREFN carries the gates of every slice's
legs, bleeds and sinks, and with the diode's 1/gm at ss and 85 C it settles with a time constant
of about 10 ns, which is why the search below gives each change of bit two cycles. Code
latches in the core pass CODE to the legs only while REN is low, so a code that moves at the
falling edge never reaches the legs inside a read window.

At reset release the FSM (``rtl/anicol_cal.sv``) waits four falling edges for VREFN to settle at
code 8 and then runs four successive-approximation passes, one for each replica 1 cell. In a
compare slice 0 reads one replica 1 cell and the replica 0 cell together against 2.5 reference
legs, which aims the search at I_ref = 0.4 (I1 + I0). The passes go bit by bit together. The
four compares of one bit run in consecutive cycles, one for each pass, and two cycles without a
compare let VREFN settle on the next bit's code before the first compare of that bit. The
control starts a compare at each rising edge that finds CAL high, and the FSM takes Q0 at the next
rising edge, a whole period after the compare started, whatever the clock's duty. CODE, CAL and
RCELL change only at the falling edge. The replica wordlines stay up until the close tap, past
SAE, so the cell side keeps its current while the latch decides. The four codes are averaged
with rounding, the average settles for two cycles, and DONE rises with the 31st rising clock edge
after the release (checkerboard, every corner). With TRIM_OVR high the search is skipped and DONE rises after four
settling compares on TRIM, 6 clock edges after the release. A change of TRIM under the override,
or TRIM_OVR rising after calibration, drops DONE and runs the four compares again.

Without mismatch the four passes agree within one code at every corner, and the search lands at
code 3 at tt and fs 85 C, 2 at ff 85 C and 4 at ss 0 C, sf 0 C and ss 85 C (checkerboards of the
CI rehearsal of d08e378, schematic). That is short of the design target, I_ref = 0.4 (I1 + I0).
In the margin bench the calibrated reference stands at 0.26 to 0.36 of the mean read current of a
stored 1 plus that of a stored 0, both from DC points (39 samples of the same rehearsal). A compare
sees the replica cells through the replica bitline and DL, whose capacitance takes part of the cell
current until SAE, while the reference side settles in a fraction of that time, so the search
balances the reference against the current that reaches the latch rather than the DC current. The
margin after the search is 26.4 to 35.9 % in those samples, above the row's 25 %, and 37.4 to
46.5 % at the reset code, whose reference stands at 0.37 to 0.49 of I1 + I0, around the target.

Write
-----

The cross-coupled write driver pulls DL (to write a 1) or DLB low while its PMOS pair pulls the
other line to VDDP through the mux. The column's restore switches are off during the access; after
the wordline falls, a PMOS equalizer joins BL and BLB and the restore switches return both to VCL.
The equalizer pulse waits for WDEN to be low, so the equalizer never shorts the pair while the
driver still holds it apart.

Power-down and reset
--------------------

A PMOS header (200/0.3 um) feeds the periphery from VDD, and PD turns it off. The array, the
wordline clamps, the PD buffer and a two-flop reset synchroniser stay on VDD. The synchroniser is
set while RST_N is low or PD is high and releases the control and the FSM on the second rising
clock edge after both are released; until then the wordline clamps hold every wordline low and
DONE is held low from the VDD side.

The retention current is specified with CLK stopped and CS, WE, A[5:0] and D[3:0] held low while
PD is high, as the retention bench holds them. A high input reaches the collapsed VDDP through its
pin flop's input gate, and a running clock keeps the synchroniser on VDD switching, so neither
state is covered by the specified figure. The project's benches do not run power-down in those
states.

Departures from the plan
------------------------

* The clamp rail generator is a half-scale replica with an I_ref/2 sink rather than a tenth-scale
  one, because a tenth of I_ref could not take back the charge that each read leaves on the lines.
* The half-selected columns are held by bitline followers from VDDP, which the plan did not have.
* The bleeds are 0.8 I_ref rather than I_ref/3, which shortens the time constant of a 0 read.
* The restore switches and equalizers are transmission gates, and the mux has charge-compensation
  dummies (see ``doc/failures.rst``).
* The FSM takes each compare's Q0 at the next rising edge and sets codes at the falling edge, and
  the four passes run bit by bit together rather than one after the other, with two settling cycles
  between bits, so the calibration takes 31 cycles against the plan's 20 (limit 64).
