* npn_array_driver
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_driver C B E VSS
XQ1 C B e1 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE1_1 e1 E VSS rppd w=20u l=0.5u b=0
XRE1_2 e1 E VSS rppd w=20u l=0.5u b=0
XRE1_3 e1 E VSS rppd w=20u l=0.5u b=0
XRE1_4 e1 E VSS rppd w=20u l=0.5u b=0
XQ2 C B e2 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE2_1 e2 E VSS rppd w=20u l=0.5u b=0
XRE2_2 e2 E VSS rppd w=20u l=0.5u b=0
XRE2_3 e2 E VSS rppd w=20u l=0.5u b=0
XRE2_4 e2 E VSS rppd w=20u l=0.5u b=0
XQ3 C B e3 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE3_1 e3 E VSS rppd w=20u l=0.5u b=0
XRE3_2 e3 E VSS rppd w=20u l=0.5u b=0
XRE3_3 e3 E VSS rppd w=20u l=0.5u b=0
XRE3_4 e3 E VSS rppd w=20u l=0.5u b=0
XQ4 C B e4 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE4_1 e4 E VSS rppd w=20u l=0.5u b=0
XRE4_2 e4 E VSS rppd w=20u l=0.5u b=0
XRE4_3 e4 E VSS rppd w=20u l=0.5u b=0
XRE4_4 e4 E VSS rppd w=20u l=0.5u b=0
XQ5 C B e5 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE5_1 e5 E VSS rppd w=20u l=0.5u b=0
XRE5_2 e5 E VSS rppd w=20u l=0.5u b=0
XRE5_3 e5 E VSS rppd w=20u l=0.5u b=0
XRE5_4 e5 E VSS rppd w=20u l=0.5u b=0
XQ6 C B e6 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE6_1 e6 E VSS rppd w=20u l=0.5u b=0
XRE6_2 e6 E VSS rppd w=20u l=0.5u b=0
XRE6_3 e6 E VSS rppd w=20u l=0.5u b=0
XRE6_4 e6 E VSS rppd w=20u l=0.5u b=0
XQ7 C B e7 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE7_1 e7 E VSS rppd w=20u l=0.5u b=0
XRE7_2 e7 E VSS rppd w=20u l=0.5u b=0
XRE7_3 e7 E VSS rppd w=20u l=0.5u b=0
XRE7_4 e7 E VSS rppd w=20u l=0.5u b=0
XQ8 C B e8 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRE8_1 e8 E VSS rppd w=20u l=0.5u b=0
XRE8_2 e8 E VSS rppd w=20u l=0.5u b=0
XRE8_3 e8 E VSS rppd w=20u l=0.5u b=0
XRE8_4 e8 E VSS rppd w=20u l=0.5u b=0
.ends
