* mos_mirror_pmos_follower_k1
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_k1 IN OUT VDD
XM1 IN IN VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
XM2 OUT IN VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
XM3 OUT IN VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
XM4 IN IN VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=6.4u l=1u ng=1
.ends
