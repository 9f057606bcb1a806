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
