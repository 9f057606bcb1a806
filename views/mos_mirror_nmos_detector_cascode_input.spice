* mos_mirror_nmos_detector_cascode_input
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_cascode_input D G S B
XM1 D G S B sg13_lv_nmos w=60u l=2u ng=6
XMD1 B B B B sg13_lv_nmos w=10u l=2u ng=1
XMD2 B B B B sg13_lv_nmos w=10u l=2u ng=1
.ends
