* rppd_array_load
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt rppd_array_load RL_A RL_B RREP_A RREP_B RS_A RS_B VSS
XRRL_1_1 RL_A RL_B VSS rppd w=2u l=4.81u b=0
XRRL_1_2 RL_A RL_B VSS rppd w=2u l=4.81u b=0
XRRL_1_3 RL_A RL_B VSS rppd w=2u l=4.81u b=0
XRRL_1_4 RL_A RL_B VSS rppd w=2u l=4.81u b=0
XRRREP_1_1 RREP_A RREP_1 VSS rppd w=2u l=4.81u b=0
XRRREP_2_1 RREP_1 RREP_2 VSS rppd w=2u l=4.81u b=0
XRRREP_3_1 RREP_2 RREP_3 VSS rppd w=2u l=4.81u b=0
XRRREP_4_1 RREP_3 RREP_4 VSS rppd w=2u l=4.81u b=0
XRRREP_5_1 RREP_4 RREP_5 VSS rppd w=2u l=4.81u b=0
XRRREP_6_1 RREP_5 RREP_6 VSS rppd w=2u l=4.81u b=0
XRRREP_7_1 RREP_6 RREP_7 VSS rppd w=2u l=4.81u b=0
XRRREP_8_1 RREP_7 RREP_8 VSS rppd w=2u l=4.81u b=0
XRRREP_9_1 RREP_8 RREP_9 VSS rppd w=2u l=4.81u b=0
XRRREP_10_1 RREP_9 RREP_10 VSS rppd w=2u l=4.81u b=0
XRRREP_11_1 RREP_10 RREP_11 VSS rppd w=2u l=4.81u b=0
XRRREP_12_1 RREP_11 RREP_12 VSS rppd w=2u l=4.81u b=0
XRRREP_13_1 RREP_12 RREP_B VSS rppd w=2u l=4.81u b=0
XRRREP_13_2 RREP_12 RREP_B VSS rppd w=2u l=4.81u b=0
XRRS_1_1 RS_A RS_1 VSS rppd w=2u l=4.81u b=0
XRRS_2_1 RS_1 RS_2 VSS rppd w=2u l=4.81u b=0
XRRS_3_1 RS_2 RS_3 VSS rppd w=2u l=4.81u b=0
XRRS_4_1 RS_3 RS_4 VSS rppd w=2u l=4.81u b=0
XRRS_5_1 RS_4 RS_5 VSS rppd w=2u l=4.81u b=0
XRRS_6_1 RS_5 RS_6 VSS rppd w=2u l=4.81u b=0
XRRS_7_1 RS_6 RS_7 VSS rppd w=2u l=4.81u b=0
XRRS_8_1 RS_7 RS_8 VSS rppd w=2u l=4.81u b=0
XRRS_9_1 RS_8 RS_9 VSS rppd w=2u l=4.81u b=0
XRRS_10_1 RS_9 RS_10 VSS rppd w=2u l=4.81u b=0
XRRS_11_1 RS_10 RS_11 VSS rppd w=2u l=4.81u b=0
XRRS_12_1 RS_11 RS_12 VSS rppd w=2u l=4.81u b=0
XRRS_13_1 RS_12 RS_B VSS rppd w=2u l=4.81u b=0
XRRS_13_2 RS_12 RS_B VSS rppd w=2u l=4.81u b=0
XRRS_13_3 RS_12 RS_B VSS rppd w=2u l=4.81u b=0
XRRS_13_4 RS_12 RS_B VSS rppd w=2u l=4.81u b=0
XRD1 VSS VSS VSS rppd w=2u l=4.81u b=0
XRD2 VSS VSS VSS rppd w=2u l=4.81u b=0
.ends
