* mos_mirror_nmos_k1
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_k1 IN OUT VSS
XM1 IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM2 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM3 OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XM4 IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
.ends
