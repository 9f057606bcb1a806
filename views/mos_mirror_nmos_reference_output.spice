* mos_mirror_nmos_reference_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_output D G S B
XM1 D G S B sg13_lv_nmos w=64u l=10u ng=16
XMD1 B B B B sg13_lv_nmos w=4u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=4u l=10u ng=1
.ends
