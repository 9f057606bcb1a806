* npn_array_reference
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt npn_array_reference C1 B1 C2 B2 E VSS
XQ1 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 C1 B1 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ9 C2 B2 E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends
