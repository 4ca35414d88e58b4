* Anicol reset synchroniser on the always-on supply

.subckt anicol_sync CLK RST_N PD DONE_RAW RST_S WL_CLAMP DONE VDD VSS

* set while RST_N is low or PD is high
xpdn PD pd_n VDD VSS anicol_inv wn=0.3u wp=0.6u
xset RST_N pd_n set VDD VSS anicol_nand2 wn=0.6u wp=0.6u

* two flops, released on the second rising edge
xfirst VSS CLK set first first_n VDD VSS anicol_dffs
xsecond first CLK set second second_n VDD VSS anicol_dffs

* reset to the FSM and control
xrsta second rst_a VDD VSS anicol_inv wn=0.3u wp=0.6u
xrstb rst_a RST_S VDD VSS anicol_inv wn=0.6u wp=1.2u

* wordline clamp gates, one per wordline
xclampa second clamp_a VDD VSS anicol_inv wn=0.3u wp=0.6u
xclampb clamp_a WL_CLAMP VDD VSS anicol_inv wn=0.8u wp=1.6u

* DONE gated from the VDD side
xdonen DONE_RAW done_raw_n VDD VSS anicol_inv wn=0.3u wp=0.6u
xdone done_raw_n second DONE VDD VSS anicol_nor2 wn=0.3u wp=1.2u

.ends anicol_sync
