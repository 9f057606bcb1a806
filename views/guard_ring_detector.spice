* guard_ring_detector
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt guard_ring_detector C B E VSS VDD
X1 C B E VSS npn_array_detector
.ends
