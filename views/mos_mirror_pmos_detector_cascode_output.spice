* mos_mirror_pmos_detector_cascode_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_cascode_output D G S B
XM1 D G S B sg13_lv_pmos w=16u l=0.5u ng=8
XMD1 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
.ends
