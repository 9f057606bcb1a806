* mos_mirror_pmos_follower_limit
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_limit D G S B
XM1 D G S B sg13_lv_pmos w=20u l=1u ng=10
XMD1 B B B B sg13_lv_pmos w=2u l=1u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=1u ng=1
.ends
