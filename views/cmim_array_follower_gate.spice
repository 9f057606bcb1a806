* cmim_array_follower_gate
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_gate PLUS MINUS
XC1 PLUS MINUS cap_cmim w=10.96u l=10.96u
XC2 PLUS MINUS cap_cmim w=10.96u l=10.96u
.ends
