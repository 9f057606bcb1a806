* mos_mirror_pmos_detector_bias
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_bias D G S B
XM1 D G S B sg13_lv_pmos w=0.5u l=4u ng=1
XMD1 B B B B sg13_lv_pmos w=0.5u l=4u ng=1
XMD2 B B B B sg13_lv_pmos w=0.5u l=4u ng=1
.ends
