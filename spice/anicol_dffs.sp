* Anicol D flip-flop with asynchronous set (SET high forces Q high)

.subckt anicol_dffs D CLK SET Q QN VDD VSS

* local clock phases
xclkn CLK clkn VDD VSS anicol_inv wn=0.3u wp=0.6u
xclkp clkn clkp VDD VSS anicol_inv wn=0.3u wp=0.6u
xsetn SET set_n VDD VSS anicol_inv wn=0.3u wp=0.6u

* master, transparent while CLK is low
xmin_n D clkn m1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmin_p D clkp m1 VDD sg13_lv_pmos w=0.3u l=0.13u
xm m1 SET m2 VDD VSS anicol_nor2 wn=0.3u wp=1.2u
xmfb m2 mfb VDD VSS anicol_inv wn=0.15u wp=0.3u
xmfb_n mfb clkp m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xmfb_p mfb clkn m1 VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, transparent while CLK is high
xsin_n m2 clkp s1 VSS sg13_lv_nmos w=0.3u l=0.13u
xsin_p m2 clkn s1 VDD sg13_lv_pmos w=0.3u l=0.13u
xs s1 set_n Q VDD VSS anicol_nand2 wn=0.6u wp=0.8u
xsfb Q sfb VDD VSS anicol_inv wn=0.15u wp=0.3u
xsfb_n sfb clkn s1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsfb_p sfb clkp s1 VDD sg13_lv_pmos w=0.15u l=0.13u

xqn Q QN VDD VSS anicol_inv wn=0.3u wp=0.6u

.ends anicol_dffs
