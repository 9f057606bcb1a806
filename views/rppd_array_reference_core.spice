* rppd_array_reference_core
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_reference_core RC_A RC_B VSS
XRRC_1_1 RC_A RC_B VSS rppd w=1.5u l=40.895u b=0
XRD1 VSS VSS VSS rppd w=1.5u l=40.895u b=0
XRD2 VSS VSS VSS rppd w=1.5u l=40.895u b=0
.ends
