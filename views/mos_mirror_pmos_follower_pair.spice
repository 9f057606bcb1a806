* mos_mirror_pmos_follower_pair
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_pair D1 G1 D2 G2 S VDD
XM1 D1 G1 S VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
XM2 D2 G2 S VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
XM3 D2 G2 S VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
XM4 D1 G1 S VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=1.75u l=0.5u ng=1
.ends
