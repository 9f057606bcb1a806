* npn_array_reference
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_reference C1 B1 C2 B2 E VSS
XQ1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ9 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends

* guard_ring_reference
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt guard_ring_reference C1 B1 C2 B2 E VSS VDD
X1 C1 B1 C2 B2 E VSS npn_array_reference
.ends

* rppd_array_reference_core
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_reference_core RC_A RC_B VSS
XRRC_1_1 RC_A RC_B VSS rppd w=1.5u l=40.895u b=0
XRD1 VSS VSS VSS rppd w=1.5u l=40.895u b=0
XRD2 VSS VSS VSS rppd w=1.5u l=40.895u b=0
.ends

* mos_mirror_pmos_reference_core
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_core D G S B
XM1 D G S B sg13_lv_pmos w=110u l=5u ng=11
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_nmos_reference_pair
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_pair D1 G1 D2 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM2 D2 G2 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM3 D2 G2 S VSS sg13_lv_nmos w=4u l=4u ng=1
XM4 D1 G1 S VSS sg13_lv_nmos w=4u l=4u ng=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends

* mos_mirror_pmos_reference_feed
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_feed D G S B
XM1 D G S B sg13_lv_pmos w=20u l=5u ng=2
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_nmos_reference_tail
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_tail D G S B
XM1 D G S B sg13_lv_nmos w=16u l=10u ng=4
XMD1 B B B B sg13_lv_nmos w=4u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=4u l=10u ng=1
.ends

* mos_mirror_nmos_reference_input
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_input D G S B
XM1 D G S B sg13_lv_nmos w=8u l=10u ng=2
XMD1 B B B B sg13_lv_nmos w=4u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=4u l=10u ng=1
.ends

* rppd_array_reference_flat
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_reference_flat RF_A RF_B VSS
XRRF_1_1 RF_A RF_1 VSS rppd w=0.5u l=49.73u b=0
XRRF_2_1 RF_1 RF_2 VSS rppd w=0.5u l=49.73u b=0
XRRF_3_1 RF_2 RF_3 VSS rppd w=0.5u l=49.73u b=0
XRRF_4_1 RF_3 RF_4 VSS rppd w=0.5u l=49.73u b=0
XRRF_5_1 RF_4 RF_5 VSS rppd w=0.5u l=49.73u b=0
XRRF_6_1 RF_5 RF_6 VSS rppd w=0.5u l=49.73u b=0
XRRF_7_1 RF_6 RF_B VSS rppd w=0.5u l=49.73u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=49.73u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=49.73u b=0
.ends

* mos_mirror_pmos_reference_correction
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_correction D G S B
XM1 D G S B sg13_lv_pmos w=4u l=5u ng=1
XMD1 B B B B sg13_lv_pmos w=4u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=4u l=5u ng=1
.ends

* mos_mirror_pmos_reference_twin
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_twin D G S B
XM1 D G S B sg13_lv_pmos w=60u l=5u ng=6
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_nmos_reference_weak
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_weak D G S B
XM1 D G S B sg13_lv_nmos w=0.3u l=10u ng=1
XMD1 B B B B sg13_lv_nmos w=0.3u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=0.3u l=10u ng=1
.ends

* mos_mirror_pmos_reference_kick
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_kick D G S B
XM1 D G S B sg13_lv_pmos w=20u l=0.5u ng=2
XMD1 B B B B sg13_lv_pmos w=10u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=0.5u ng=1
.ends

* mos_mirror_nmos_reference_sink_input
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_sink_input D G S B
XM1 D G S B sg13_lv_nmos w=2u l=1u ng=1
XMD1 B B B B sg13_lv_nmos w=2u l=1u ng=1
XMD2 B B B B sg13_lv_nmos w=2u l=1u ng=1
.ends

* mos_mirror_pmos_reference_tail
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_tail D G S B
XM1 D G S B sg13_lv_pmos w=140u l=5u ng=14
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_pmos_reference_floor
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_floor D G S B
XM1 D G S B sg13_lv_pmos w=40u l=5u ng=4
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_pmos_reference_shield
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_shield D G S B
XM1 D G S B sg13_lv_pmos w=80u l=0.5u ng=8
XMD1 B B B B sg13_lv_pmos w=10u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=0.5u ng=1
.ends

* mos_mirror_nmos_reference_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_output D G S B
XM1 D G S B sg13_lv_nmos w=64u l=10u ng=16
XMD1 B B B B sg13_lv_nmos w=4u l=10u ng=1
XMD2 B B B B sg13_lv_nmos w=4u l=10u ng=1
.ends

* mos_mirror_pmos_reference_unit
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_reference_unit D G S B
XM1 D G S B sg13_lv_pmos w=10u l=5u ng=1
XMD1 B B B B sg13_lv_pmos w=10u l=5u ng=1
XMD2 B B B B sg13_lv_pmos w=10u l=5u ng=1
.ends

* mos_mirror_nmos_reference_sink_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_reference_sink_output D G S B
XM1 D G S B sg13_lv_nmos w=59.2u l=1u ng=16
XMD1 B B B B sg13_lv_nmos w=3.7u l=1u ng=1
XMD2 B B B B sg13_lv_nmos w=3.7u l=1u ng=1
.ends

* gavbias_reference
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt gavbias_reference VDD VSS REP TWIN TAIL SINK FLOOR
XCORE one one eight eight VSS VSS VDD guard_ring_reference
XCORE_R top eight VSS rppd_array_reference_core
XSOURCE_ONE one gate VDD VDD mos_mirror_pmos_reference_core
XSOURCE_TOP top gate VDD VDD mos_mirror_pmos_reference_core
XPAIR gate one load top common VSS mos_mirror_nmos_reference_pair
XLOAD_IN load load VDD VDD mos_mirror_pmos_reference_feed
XLOAD_OUT gate load VDD VDD mos_mirror_pmos_reference_feed
XOP_TAIL common mirror VSS VSS mos_mirror_nmos_reference_tail
XFOLLOWER falling one drop VSS mos_mirror_nmos_reference_input
XFALLING_R drop VSS VSS rppd_array_reference_flat
XFALLING falling falling VDD VDD mos_mirror_pmos_reference_feed
XCORRECTION one falling VDD VDD mos_mirror_pmos_reference_correction
XSENSE sense gate VDD VDD mos_mirror_pmos_reference_twin
XWEAK_UPPER sense falling weak_upper VSS mos_mirror_nmos_reference_weak
XWEAK_MIDDLE weak_upper falling weak_lower VSS mos_mirror_nmos_reference_weak
XWEAK_LOWER weak_lower falling VSS VSS mos_mirror_nmos_reference_weak
XKICK kick sense VDD VDD mos_mirror_pmos_reference_kick
XKICK_DIODE kick kick VSS VSS mos_mirror_nmos_reference_sink_input
XKICK_PULL gate kick mirror VSS mos_mirror_nmos_reference_sink_input
XTWIN TWIN gate VDD VDD mos_mirror_pmos_reference_twin
XTAIL TAIL gate VDD VDD mos_mirror_pmos_reference_tail
XFLOOR FLOOR falling VDD VDD mos_mirror_pmos_reference_floor
XREP_FEED feed gate VDD VDD mos_mirror_pmos_reference_feed
XREP_SHIELD cascode drop feed VDD mos_mirror_pmos_reference_shield
XREP_UPPER cascode cascode mirror VSS mos_mirror_nmos_reference_input
XREP_LOWER mirror mirror VSS VSS mos_mirror_nmos_reference_input
XREP_CASCODE REP cascode middle VSS mos_mirror_nmos_reference_output
XREP_OUTPUT middle mirror VSS VSS mos_mirror_nmos_reference_output
XSINK_FEED sink_gate falling VDD VDD mos_mirror_pmos_reference_unit
XSINK_INPUT sink_gate sink_gate VSS VSS mos_mirror_nmos_reference_sink_input
XSINK_OUTPUT SINK sink_gate VSS VSS mos_mirror_nmos_reference_sink_output
.ends
