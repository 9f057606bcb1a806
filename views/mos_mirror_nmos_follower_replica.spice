* mos_mirror_nmos_follower_replica
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_follower_replica D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=5u l=0.5u ng=1
XM2 D2 G2 S VSS sg13_lv_nmos w=5u l=0.5u ng=1
XM3 D2 G2 S VSS sg13_lv_nmos w=5u l=0.5u ng=1
XM4 D1 G1 S VSS sg13_lv_nmos w=5u l=0.5u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
.ends
