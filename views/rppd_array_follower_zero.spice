* rppd_array_follower_zero
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_follower_zero ZERO_A ZERO_B VSS
XRZERO_1_1 ZERO_A ZERO_B VSS rppd w=0.5u l=1.27u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=1.27u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=1.27u b=0
.ends
