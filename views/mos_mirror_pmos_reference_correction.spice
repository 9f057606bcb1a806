* mos_mirror_pmos_reference_correction
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_correction D G S B
XM1 D G S B sg13_lv_pmos w=4u l=5u ng=1
XMD1 B B B B sg13_lv_pmos w=4u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=4u l=5u ng=1
.ends
