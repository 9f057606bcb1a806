* mos_mirror_nmos_reference_weak_triple
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_weak_triple D G S B
XM1 D G S B sg13_lv_nmos w=0.9u l=10u ng=3
XMD1 B B B B sg13_lv_nmos w=0.3u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=0.3u l=10u ng=1
.ends
