* Anicol cross-coupled write driver

.subckt anicol_wdrv DL DLB D WDEN VDDP VSS

xinv_d D d_n VDDP VSS anicol_inv wn=0.3u wp=0.6u
xinv_en WDEN wden_n VDDP VSS anicol_inv wn=0.3u wp=0.6u

* pull-downs, D = 1 writes a 1 by pulling DL low
xn_dl DL D pd_dl VSS sg13_lv_nmos w=4u l=0.13u ng=2
xn_dl_en pd_dl WDEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xn_dlb DLB d_n pd_dlb VSS sg13_lv_nmos w=4u l=0.13u ng=2
xn_dlb_en pd_dlb WDEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* cross-coupled pull-ups, off while WDEN is low
xp_en pu wden_n VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
xp_dl DL DLB pu VDDP sg13_lv_pmos w=2u l=0.13u
xp_dlb DLB DL pu VDDP sg13_lv_pmos w=2u l=0.13u

.ends anicol_wdrv
