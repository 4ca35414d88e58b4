Anicol periphery header drop at two load currents, wake-up and power-down
.lib cornerMOSlv.lib mos_tt
.include ../../spice/anicol_inv.sp
.include ../../spice/anicol_pwr.sp

.param vdd=1.2

vdd vdd 0 {vdd}

* PD low from 1 ns to 30 ns, 50 ps edges through 100 ohm
vpd pds 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 30n 0 30.05n {vdd})
rpd pds pd 100

* periphery stand-in: 1 mA of resistive load, then 2 mA more through a kit switch from 15 ns
rload vddp 0 1.2k
vstep steps 0 pwl(0 0 15n 0 15.05n {vdd})
rstep steps step 100
xstep vddp step sw 0 sg13_lv_nmos w=20u l=0.13u ng=4
rload2 sw 0 600
* periphery wiring and gates, about 1 pF (estimate)
cperi vddp 0 1p

xpwr pd pd_n vddp vdd 0 anicol_pwr

.ic v(vddp)=0

.meas tran wake_time trig v(pd) val='0.5*vdd' fall=1 targ v(vddp) val='0.9*vdd' rise=1

.control
set num_threads=1
save vdd vdd#branch pd pd_n vddp
tran 10p 40n uic
meas tran vddp_low_load find v(vddp) at=14.9n
meas tran vddp_high_load find v(vddp) at=29.9n
meas tran supply_current find i(vdd) at=29.9n
meas tran vddp_after_pd find v(vddp) at=39.9n
let drop_low_load = v(vdd)[0] - vddp_low_load
let drop_high_load = v(vdd)[0] - vddp_high_load
let high_load = -supply_current
print drop_low_load drop_high_load high_load
.endc
.end
