* mos_mirror_pmos_k4
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_k4 IN OUT VDD
XM1 OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XM2 OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XM3 IN IN VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XM4 OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XM5 OUT IN VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=4u l=1u ng=2
.ends
