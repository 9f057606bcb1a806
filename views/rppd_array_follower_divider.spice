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
