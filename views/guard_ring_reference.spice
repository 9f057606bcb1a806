* guard_ring_reference
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt guard_ring_reference C1 B1 C2 B2 E VSS VDD
X1 C1 B1 C2 B2 E VSS npn_array_reference
.ends
