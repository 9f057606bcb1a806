* mos_mirror_nmos_detector_pair
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_pair D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=10u l=2u ng=4
XM2 D2 G2 S VSS sg13_lv_nmos w=10u l=2u ng=4
XM3 D2 G2 S VSS sg13_lv_nmos w=10u l=2u ng=4
XM4 D1 G1 S VSS sg13_lv_nmos w=10u l=2u ng=4
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u ng=4
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u ng=4
.ends
