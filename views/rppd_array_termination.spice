* rppd_array_termination
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_termination RT_A RT_B VSS
XRRT_1_1 RT_A RT_B VSS rppd w=2u l=1.27u b=0
XRRT_1_2 RT_A RT_B VSS rppd w=2u l=1.27u b=0
XRRT_1_3 RT_A RT_B VSS rppd w=2u l=1.27u b=0
XRRT_1_4 RT_A RT_B VSS rppd w=2u l=1.27u b=0
XRD1 VSS VSS VSS rppd w=2u l=1.27u b=0
XRD2 VSS VSS VSS rppd w=2u l=1.27u b=0
.ends
