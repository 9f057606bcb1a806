* cmim_array_follower_miller
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_miller PLUS MINUS
XC1 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC2 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC3 PLUS MINUS cap_cmim w=28.67u l=28.67u
XC4 PLUS MINUS cap_cmim w=28.67u l=28.67u
.ends
