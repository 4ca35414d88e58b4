Anicol retention current of 320 cells and the periphery header in power-down
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_cell.sp
.include ../../spice/anicol_pwr.sp

.param vdd=1.2

* one column of 16 cells on a common wordline, so a single pulse writes all of them
.subckt column BL BLB WL VDD VSS
xc0 BL BLB WL VDD VSS anicol_cell
xc1 BL BLB WL VDD VSS anicol_cell
xc2 BL BLB WL VDD VSS anicol_cell
xc3 BL BLB WL VDD VSS anicol_cell
xc4 BL BLB WL VDD VSS anicol_cell
xc5 BL BLB WL VDD VSS anicol_cell
xc6 BL BLB WL VDD VSS anicol_cell
xc7 BL BLB WL VDD VSS anicol_cell
xc8 BL BLB WL VDD VSS anicol_cell
xc9 BL BLB WL VDD VSS anicol_cell
xc10 BL BLB WL VDD VSS anicol_cell
xc11 BL BLB WL VDD VSS anicol_cell
xc12 BL BLB WL VDD VSS anicol_cell
xc13 BL BLB WL VDD VSS anicol_cell
xc14 BL BLB WL VDD VSS anicol_cell
xc15 BL BLB WL VDD VSS anicol_cell
.ends column

* supplies, the array and the header measured apart
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}
vpd pds 0 {vdd}
rpd pds pd 100

* periphery fully discharged behind the header
vddp vddps 0 0
rddp vddps vddp 10
xpwr pd pd_n vddp vsw 0 anicol_pwr

* write every column at once, then the wordline falls and all bitlines go to 0 V
vwl wls 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0)
vhigh highs 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vlow lows 0 0
rwl wls wl 100
rhigh highs high 10
rlow lows low 10

* ten columns of 1 and ten of 0
xcol0 low high wl vdd 0 column
xcol1 high low wl vdd 0 column
xcol2 low high wl vdd 0 column
xcol3 high low wl vdd 0 column
xcol4 low high wl vdd 0 column
xcol5 high low wl vdd 0 column
xcol6 low high wl vdd 0 column
xcol7 high low wl vdd 0 column
xcol8 low high wl vdd 0 column
xcol9 high low wl vdd 0 column
xcol10 low high wl vdd 0 column
xcol11 high low wl vdd 0 column
xcol12 low high wl vdd 0 column
xcol13 high low wl vdd 0 column
xcol14 low high wl vdd 0 column
xcol15 high low wl vdd 0 column
xcol16 low high wl vdd 0 column
xcol17 high low wl vdd 0 column
xcol18 low high wl vdd 0 column
xcol19 high low wl vdd 0 column

* figures, currents averaged after the state is written
.control
set num_threads=1
save vdd#branch vsw#branch xcol0.xc7.bitb xcol1.xc7.bitb
tran 10p 30n
meas tran cell_current avg i(vdd) from=20n to=30n
meas tran switch_current avg i(vsw) from=20n to=30n
meas tran state_one find v(xcol0.xc7.bitb) at=30n
meas tran state_zero find v(xcol1.xc7.bitb) at=30n
let retention_current = -(cell_current + switch_current)
let per_cell = -cell_current/320
print retention_current per_cell
.endc
.end
