* npn_array_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_detector C1 B1 C2 B2 E VSS
XQ1 C1 B1 e1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE1_1 e1 E VSS rppd w=4u l=0.5u b=0
XQ2 C2 B2 e2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE2_1 e2 E VSS rppd w=4u l=0.5u b=0
XQ3 C2 B2 e3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE3_1 e3 E VSS rppd w=4u l=0.5u b=0
XQ4 C1 B1 e4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE4_1 e4 E VSS rppd w=4u l=0.5u b=0
XQ5 C1 B1 e5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE5_1 e5 E VSS rppd w=4u l=0.5u b=0
XQ6 C2 B2 e6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE6_1 e6 E VSS rppd w=4u l=0.5u b=0
XQ7 C2 B2 e7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE7_1 e7 E VSS rppd w=4u l=0.5u b=0
XQ8 C1 B1 e8 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE8_1 e8 E VSS rppd w=4u l=0.5u b=0
.ends
