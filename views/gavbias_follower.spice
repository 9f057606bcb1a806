* rppd_array_follower_divider
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_follower_divider SETTOP_A SETTOP_B SETBOTTOM_A SETBOTTOM_B SENSETOP_A SENSETOP_B SENSEBOTTOM_A SENSEBOTTOM_B VSS
XRSETTOP_1_1 SETTOP_A SETTOP_1 VSS rppd w=0.5u l=49.73u b=0
XRSETTOP_2_1 SETTOP_1 SETTOP_2 VSS rppd w=0.5u l=49.73u b=0
XRSETTOP_3_1 SETTOP_2 SETTOP_3 VSS rppd w=0.5u l=49.73u b=0
XRSETTOP_4_1 SETTOP_3 SETTOP_4 VSS rppd w=0.5u l=49.73u b=0
XRSETTOP_5_1 SETTOP_4 SETTOP_5 VSS rppd w=0.5u l=49.73u b=0
XRSETTOP_6_1 SETTOP_5 SETTOP_B VSS rppd w=0.5u l=49.73u b=0
XRSETBOTTOM_1_1 SETBOTTOM_A SETBOTTOM_1 VSS rppd w=0.5u l=49.73u b=0
XRSETBOTTOM_2_1 SETBOTTOM_1 SETBOTTOM_2 VSS rppd w=0.5u l=49.73u b=0
XRSETBOTTOM_3_1 SETBOTTOM_2 SETBOTTOM_3 VSS rppd w=0.5u l=49.73u b=0
XRSETBOTTOM_4_1 SETBOTTOM_3 SETBOTTOM_B VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_1_1 SENSETOP_A SENSETOP_1 VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_2_1 SENSETOP_1 SENSETOP_2 VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_3_1 SENSETOP_2 SENSETOP_3 VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_4_1 SENSETOP_3 SENSETOP_4 VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_5_1 SENSETOP_4 SENSETOP_5 VSS rppd w=0.5u l=49.73u b=0
XRSENSETOP_6_1 SENSETOP_5 SENSETOP_B VSS rppd w=0.5u l=49.73u b=0
XRSENSEBOTTOM_1_1 SENSEBOTTOM_A SENSEBOTTOM_1 VSS rppd w=0.5u l=49.73u b=0
XRSENSEBOTTOM_2_1 SENSEBOTTOM_1 SENSEBOTTOM_2 VSS rppd w=0.5u l=49.73u b=0
XRSENSEBOTTOM_3_1 SENSEBOTTOM_2 SENSEBOTTOM_3 VSS rppd w=0.5u l=49.73u b=0
XRSENSEBOTTOM_4_1 SENSEBOTTOM_3 SENSEBOTTOM_B VSS rppd w=0.5u l=49.73u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=49.73u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=49.73u b=0
.ends

* cmim_array_follower_divider
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_divider PLUS MINUS
XC1 PLUS MINUS cap_cmim w=9.95u l=9.95u
XC2 PLUS MINUS cap_cmim w=9.95u l=9.95u
.ends

* cmim_array_follower_gate
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_gate PLUS MINUS
XC1 PLUS MINUS cap_cmim w=10.96u l=10.96u
XC2 PLUS MINUS cap_cmim w=10.96u l=10.96u
.ends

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

* mos_mirror_nmos_follower_load
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_follower_load D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM2 D2 G2 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM3 D2 G2 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM4 D1 G1 S VSS sg13_lv_nmos w=4u l=4u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends

* mos_mirror_nmos_follower_copy
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_follower_copy D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=2u l=4u ng=1
XM2 D2 G2 S VSS sg13_lv_nmos w=2u l=4u ng=1
XM3 D2 G2 S VSS sg13_lv_nmos w=2u l=4u ng=1
XM4 D1 G1 S VSS sg13_lv_nmos w=2u l=4u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
.ends

* mos_mirror_nmos_follower_cascode
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_follower_cascode D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.5u ng=1
XMD1 B B B B sg13_lv_nmos w=2u l=0.5u ng=1
XMD2 B B B B sg13_lv_nmos w=2u l=0.5u ng=1
.ends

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

* mos_mirror_pmos_follower_drive
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_drive D G S B
XM1 D G S B sg13_lv_pmos w=160u l=0.25u ng=16
XMD1 B B B B sg13_lv_pmos w=10u l=0.25u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=0.25u ng=1
.ends

* rppd_array_follower_zero
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_follower_zero ZERO_A ZERO_B VSS
XRZERO_1_1 ZERO_A ZERO_B VSS rppd w=0.5u l=1.27u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=1.27u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=1.27u b=0
.ends

* cmim_array_follower_miller
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_miller PLUS MINUS
XC1 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC2 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC3 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC4 PLUS MINUS cap_cmim w=28.67u l=28.67u
.ends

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

* rppd_array_follower_floor
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_follower_floor FLOOR_A FLOOR_B VSS
XRFLOOR_1_1 FLOOR_A FLOOR_1 VSS rppd w=0.5u l=34.635u b=0
XRFLOOR_2_1 FLOOR_1 FLOOR_B VSS rppd w=0.5u l=34.635u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=34.635u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=34.635u b=0
.ends

* mos_mirror_nmos_clamp
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_clamp D G S B
XM1 D G S B sg13_lv_nmos w=40u l=0.5u ng=8
XMD1 B B B B sg13_lv_nmos w=5u l=0.5u ng=1
XMD2 B B B B sg13_lv_nmos w=5u l=0.5u ng=1
.ends

* mos_mirror_pmos_follower_boost_in
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_boost_in D G S B
XM1 D G S B sg13_lv_pmos w=3.5u l=0.5u ng=1
XMD1 B B B B sg13_lv_pmos w=3.5u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=3.5u l=0.5u ng=1
.ends

* mos_mirror_pmos_follower_limit_ref
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_limit_ref D G S B
XM1 D G S B sg13_lv_pmos w=2u l=1u ng=1
XMD1 B B B B sg13_lv_pmos w=2u l=1u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=1u ng=1
.ends

* mos_mirror_pmos_follower_boost
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_boost D G S B
XM1 D G S B sg13_lv_pmos w=80u l=0.5u ng=16
XMD1 B B B B sg13_lv_pmos w=5u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=5u l=0.5u ng=1
.ends

* mos_mirror_pmos_follower_limit
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_follower_limit D G S B
XM1 D G S B sg13_lv_pmos w=20u l=1u ng=10
XMD1 B B B B sg13_lv_pmos w=2u l=1u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=1u ng=1
.ends

* gavbias_follower
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt gavbias_follower VDD VSS SP SENSE OUT TAIL FLOOR
XDIVIDER SP set_gate set_gate VSS SENSE sense_gate sense_gate VSS VSS rppd_array_follower_divider
XSET_CAP SP set_gate cmim_array_follower_divider
XSENSE_CAP SENSE sense_gate cmim_array_follower_divider
XSET_GROUND set_gate VSS cmim_array_follower_gate
XSENSE_GROUND sense_gate VSS cmim_array_follower_gate
XPAIR set_drain set_gate sense_drain sense_gate TAIL VDD mos_mirror_pmos_follower_input
XLOAD set_drain set_drain sense_drain sense_drain VSS VSS mos_mirror_nmos_follower_load
XCOPY set_copy set_drain sense_copy sense_drain VSS VSS mos_mirror_nmos_follower_copy
XSET_CASCODE stage FLOOR set_copy VSS mos_mirror_nmos_follower_cascode
XSENSE_CASCODE mirror FLOOR sense_copy VSS mos_mirror_nmos_follower_cascode
XMIRROR mirror stage VDD mos_mirror_pmos_follower_k1
XOUTPUT OUT stage VDD VDD mos_mirror_pmos_follower_drive
XZERO stage zero VSS rppd_array_follower_zero
XMILLER zero OUT cmim_array_follower_miller
XREPLICA FLOOR FLOOR limit_gate FLOOR floor_ref VSS mos_mirror_nmos_follower_replica
XFLOOR floor_ref VSS VSS rppd_array_follower_floor
XCLAMP VDD FLOOR SP VSS mos_mirror_nmos_clamp
XSENSE_CLAMP boost_gate FLOOR SP VSS mos_mirror_nmos_clamp
XBOOST_IN boost_gate boost_gate VDD VDD mos_mirror_pmos_follower_boost_in
XLIMIT_REF limit_gate limit_gate VDD VDD mos_mirror_pmos_follower_limit_ref
XBOOST boost boost_gate VDD VDD mos_mirror_pmos_follower_boost
XLIMIT TAIL limit_gate boost VDD mos_mirror_pmos_follower_limit
.ends
