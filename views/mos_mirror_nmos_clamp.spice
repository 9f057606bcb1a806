* mos_mirror_nmos_clamp
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_clamp D G S B
XM1 D G S B sg13_lv_nmos w=40u l=0.5u ng=8
XMD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1
XMD2 B B B B sg13_lv_nmos w=5u l=0.5u ng=1
.ends
