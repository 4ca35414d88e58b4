* Anicol periphery power switch

.subckt anicol_pwr PD PD_N VDDP VDD VSS

* PD buffer on the always-on supply
xinv_pd PD PD_N VDD VSS anicol_inv wn=0.3u wp=0.6u
xinv_hdr PD_N hdr_gate VDD VSS anicol_inv wn=1u wp=2u

* header, L = 0.3u gives four times the on current per nA of off leakage of a minimum-length device
xhdr VDDP hdr_gate VDD VDD sg13_lv_pmos w=200u l=0.3u ng=40

* VDDP decoupling behind the header, so it costs nothing in power-down
xdecap VSS VDDP VSS VSS sg13_lv_nmos w=50u l=4u ng=10

.ends anicol_pwr
