* rppd_array_follower_floor
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_follower_floor FLOOR_A FLOOR_B VSS
XRFLOOR_1_1 FLOOR_A FLOOR_1 VSS rppd w=0.5u l=34.635u b=0
XRFLOOR_2_1 FLOOR_1 FLOOR_B VSS rppd w=0.5u l=34.635u b=0
XRD1 VSS VSS VSS rppd w=0.5u l=34.635u b=0
XRD2 VSS VSS VSS rppd w=0.5u l=34.635u b=0
.ends
