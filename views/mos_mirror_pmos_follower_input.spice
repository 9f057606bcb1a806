* mos_mirror_pmos_follower_input
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_input D1 G1 D2 G2 S VDD
XM1 D1 G1 S VDD sg13_lv_pmos w=14u l=0.5u ng=4
XM2 D2 G2 S VDD sg13_lv_pmos w=14u l=0.5u ng=4
XM3 D2 G2 S VDD sg13_lv_pmos w=14u l=0.5u ng=4
XM4 D1 G1 S VDD sg13_lv_pmos w=14u l=0.5u ng=4
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=14u l=0.5u ng=4
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=14u l=0.5u ng=4
.ends
