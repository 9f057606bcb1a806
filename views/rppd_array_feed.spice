* rppd_array_feed
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_feed RFEED_A RFEED_B VSS
XRRFEED_1_1 RFEED_A RFEED_B VSS rppd w=2u l=3.575u b=0
XRD1 VSS VSS VSS rppd w=2u l=3.575u b=0
XRD2 VSS VSS VSS rppd w=2u l=3.575u b=0
.ends
