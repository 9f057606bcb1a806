* mos_mirror_pmos_detector_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_output D G S B
XM1 D G S B sg13_lv_pmos w=12u l=0.8u ng=8
XMD1 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD2 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
.ends
