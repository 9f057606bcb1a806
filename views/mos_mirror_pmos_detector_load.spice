* mos_mirror_pmos_detector_load
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_load D G S B
XM1 D G S B sg13_lv_pmos w=3u l=0.8u ng=2
XMD1 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD2 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
.ends
