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
