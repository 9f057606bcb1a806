* cmim_array_cdet
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cdet PLUS MINUS
XC1 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC2 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC3 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC4 PLUS MINUS cap_cmim w=9.08u l=9.08u
.ends

* rppd_array_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_detector RB_A RB_B RSH_A RSH_B VSS
XRRB_1_1 RB_A RB_1 VSS rppd w=2u l=2.295u b=0
XRRB_2_1 RB_1 RB_B VSS rppd w=2u l=2.295u b=0
XRRSH_1_1 RSH_A RSH_1 VSS rppd w=2u l=2.295u b=0
XRRSH_2_1 RSH_1 RSH_2 VSS rppd w=2u l=2.295u b=0
XRRSH_3_1 RSH_2 RSH_B VSS rppd w=2u l=2.295u b=0
XRD1 VSS VSS VSS rppd w=2u l=2.295u b=0
XRD2 VSS VSS VSS rppd w=2u l=2.295u b=0
.ends

* cmim_array_cb
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cb PLUS MINUS
XC1 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC2 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC3 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC4 PLUS MINUS cap_cmim w=18.2u l=18.2u
.ends

* npn_array_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_detector C1 B1 C2 B2 E VSS
XQ1 C1 B1 e1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE1_1 e1 E VSS rppd w=4u l=0.5u b=0
XQ2 C2 B2 e2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE2_1 e2 E VSS rppd w=4u l=0.5u b=0
XQ3 C2 B2 e3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE3_1 e3 E VSS rppd w=4u l=0.5u b=0
XQ4 C1 B1 e4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE4_1 e4 E VSS rppd w=4u l=0.5u b=0
XQ5 C1 B1 e5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE5_1 e5 E VSS rppd w=4u l=0.5u b=0
XQ6 C2 B2 e6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE6_1 e6 E VSS rppd w=4u l=0.5u b=0
XQ7 C2 B2 e7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE7_1 e7 E VSS rppd w=4u l=0.5u b=0
XQ8 C1 B1 e8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE8_1 e8 E VSS rppd w=4u l=0.5u b=0
.ends

* guard_ring_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt guard_ring_detector C1 B1 C2 B2 E VSS VDD
X1 C1 B1 C2 B2 E VSS npn_array_detector
.ends

* mos_mirror_pmos_detector_load
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_load D G S B
XM1 D G S B sg13_lv_pmos w=3u l=0.8u ng=2
XMD1 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD2 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
.ends

* mos_mirror_pmos_detector_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_output D G S B
XM1 D G S B sg13_lv_pmos w=12u l=0.8u ng=8
XMD1 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD2 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
.ends

* mos_mirror_pmos_detector_cascode_load
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_cascode_load D G S B
XM1 D G S B sg13_lv_pmos w=4u l=0.5u ng=2
XMD1 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
.ends

* mos_mirror_pmos_detector_cascode_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_cascode_output D G S B
XM1 D G S B sg13_lv_pmos w=16u l=0.5u ng=8
XMD1 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
XMD2 B B B B sg13_lv_pmos w=2u l=0.5u ng=1
.ends

* mos_mirror_pmos_detector_bias
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_bias D G S B
XM1 D G S B sg13_lv_pmos w=0.5u l=4u ng=1
XMD1 B B B B sg13_lv_pmos w=0.5u l=4u ng=1
XMD2 B B B B sg13_lv_pmos w=0.5u l=4u ng=1
.ends

* mos_mirror_nmos_detector_bias
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_bias D G S B
XM1 D G S B sg13_lv_nmos w=2.5u l=2u ng=1
XMD1 B B B B sg13_lv_nmos w=2.5u l=2u ng=1
XMD2 B B B B sg13_lv_nmos w=2.5u l=2u ng=1
.ends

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

* mos_mirror_nmos_detector_cascode_input
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_cascode_input D G S B
XM1 D G S B sg13_lv_nmos w=60u l=2u ng=6
XMD1 B B B B sg13_lv_nmos w=10u l=2u ng=1
XMD2 B B B B sg13_lv_nmos w=10u l=2u ng=1
.ends

* mos_mirror_nmos_detector_cascode_output
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_cascode_output D G S B
XM1 D G S B sg13_lv_nmos w=40u l=2u ng=4
XMD1 B B B B sg13_lv_nmos w=10u l=2u ng=1
XMD2 B B B B sg13_lv_nmos w=10u l=2u ng=1
.ends

* mos_mirror_pmos_detector_copy
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_pmos_detector_copy D G S B
XM1 D G S B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD1 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
XMD2 B B B B sg13_lv_pmos w=1.5u l=0.8u ng=1
.ends

* mos_mirror_nmos_detector_cascode_bias
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt mos_mirror_nmos_detector_cascode_bias D G S B
XM1 D G S B sg13_lv_nmos w=1.5u l=4u ng=1
XMD1 B B B B sg13_lv_nmos w=1.5u l=4u ng=1
XMD2 B B B B sg13_lv_nmos w=1.5u l=4u ng=1
.ends

* gavbias_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt gavbias_detector VDD VSS RFIN TWIN REP
XCDET drive RFIN cmim_array_cdet
XDIVIDER drive base base TWIN VSS rppd_array_detector
XTWIN_CAP TWIN VSS cmim_array_cb
XPAIR a base TWIN TWIN VSS VSS VDD guard_ring_detector
XLOAD load_drain a VDD VDD mos_mirror_pmos_detector_load
XOUTPUT output_drain a VDD VDD mos_mirror_pmos_detector_output
XCASCODE_LOAD a cascode_gate load_drain VDD mos_mirror_pmos_detector_cascode_load
XCASCODE_OUTPUT mirror cascode_gate output_drain VDD mos_mirror_pmos_detector_cascode_output
XBIAS cascode_gate cascode_gate VDD VDD mos_mirror_pmos_detector_bias
XBIAS_SINK cascode_gate mirror VSS VSS mos_mirror_nmos_detector_bias
XBOTTOM bottom_in mirror bottom_out mirror VSS VSS mos_mirror_nmos_detector_pair
XCASCODE_IN mirror sink_gate bottom_in VSS mos_mirror_nmos_detector_cascode_input
XCASCODE_OUT REP sink_gate bottom_out VSS mos_mirror_nmos_detector_cascode_output
XCOPY sink_gate a VDD VDD mos_mirror_pmos_detector_copy
XSINK_BIAS sink_gate sink_gate VSS VSS mos_mirror_nmos_detector_cascode_bias
.ends
