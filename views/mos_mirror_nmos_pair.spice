* mos_mirror_nmos_pair
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_pair IN OUT VSS
XM1 IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM2 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM3 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM4 IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD8 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD9 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD10 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD11 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD12 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD13 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD14 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
.ends
