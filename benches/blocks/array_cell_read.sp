Anicol cell read current I1 and stored-0 current I0 at fixed bitline levels
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_cell_one.sp
.include ../../spice/anicol_cell_zero.sp

.param vdd=1.2

* supplies and wordline
vdd vdd 0 {vdd}
vwl wlsrc 0 pwl(0 0 0.2n 0 0.25n {vdd})
rwl wlsrc wl 10
vwloff wloff 0 0

* stored 1 read at 0.70 and 0.55 V
x1h bl1h blb1h wl vdd 0 anicol_cell
x1l bl1l blb1l wl vdd 0 anicol_cell
vs1h s1h 0 0.70
vs1l s1l 0 0.55
r1h s1h bl1h 10
r1hb s1h blb1h 10
r1l s1l bl1l 10
r1lb s1l blb1l 10

* stored 0 read at 0.70 and 0.55 V
x0h bl0h blb0h wl vdd 0 anicol_cell
x0l bl0l blb0l wl vdd 0 anicol_cell
vs0h s0h 0 0.70
vs0l s0l 0 0.55
r0h s0h bl0h 10
r0hb s0h blb0h 10
r0l s0l bl0l 10
r0lb s0l blb0l 10

* unselected stored 1 at 0.70 V
xoff bloff bloffb wloff vdd 0 anicol_cell
vsoff soff 0 0.70
roff soff bloff 10
roffb soff bloffb 10

* replica cells at 0.70 V
xrep1 blr1 blbr1 wl vdd 0 anicol_cell_one
xrep0 blr0 blbr0 wl vdd 0 anicol_cell_zero
vsr1 sr1 0 0.70
vsr0 sr0 0 0.70
rr1 sr1 blr1 10
rr1b sr1 blbr1 10
rr0 sr0 blr0 10
rr0b sr0 blbr0 10

.ic v(x1h.bitb)=0 v(x1h.bit)={vdd} v(x1l.bitb)=0 v(x1l.bit)={vdd}
.ic v(x0h.bitb)={vdd} v(x0h.bit)=0 v(x0l.bitb)={vdd} v(x0l.bit)=0
.ic v(xoff.bitb)=0 v(xoff.bit)={vdd}

.control
set num_threads=1
save sr1 blr1 sr0 blr0 s1h bl1h s1l bl1l s0h bl0h s0l bl0l soff bloff x1h.bitb x1l.bitb x0h.bitb x0l.bitb
tran 5p 3n uic
let i1_070 = (v(s1h) - v(bl1h))/10
let i1_055 = (v(s1l) - v(bl1l))/10
let i0_070 = (v(s0h) - v(bl0h))/10
let i0_055 = (v(s0l) - v(bl0l))/10
let i1_replica_070 = (v(sr1) - v(blr1))/10
let i0_replica_070 = (v(sr0) - v(blr0))/10
let ioff_070 = (v(soff) - v(bloff))/10
meas tran i1_070 find i1_070 at=2.9n
meas tran i1_055 find i1_055 at=2.9n
meas tran i0_070 find i0_070 at=2.9n
meas tran i0_055 find i0_055 at=2.9n
meas tran i1_replica_070 find i1_replica_070 at=2.9n
meas tran i0_replica_070 find i0_replica_070 at=2.9n
meas tran ioff_070 find ioff_070 at=2.9n
meas tran bitb_one_070 find v(x1h.bitb) at=2.9n
meas tran bitb_one_055 find v(x1l.bitb) at=2.9n
meas tran bitb_zero_070 find v(x0h.bitb) at=2.9n
.endc
.end
