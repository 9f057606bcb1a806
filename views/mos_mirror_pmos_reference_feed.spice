* mos_mirror_pmos_reference_feed
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_feed D G S B
XM1 D G S B sg13_lv_pmos w=20u l=5u ng=2
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends
