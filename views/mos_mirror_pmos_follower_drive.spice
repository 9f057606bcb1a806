* mos_mirror_pmos_follower_drive
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_drive D G S B
XM1 D G S B sg13_lv_pmos w=160u l=0.25u ng=16
XMD1 B B B B sg13_lv_pmos w=10u l=0.25u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=0.25u ng=1
.ends
