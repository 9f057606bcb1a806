* npn_array_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_detector C B E VSS
XQ1 C B e1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRE1 e1 E VSS rppd w=4u l=0.5u b=0
.ends
