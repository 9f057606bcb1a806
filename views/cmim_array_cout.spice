* cmim_array_cout
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cout PLUS MINUS
XC1 PLUS MINUS cap_cmim w=33.28u l=33.28u
XC2 PLUS MINUS cap_cmim w=33.28u l=33.28u
XC3 PLUS MINUS cap_cmim w=33.28u l=33.28u
XC4 PLUS MINUS cap_cmim w=33.28u l=33.28u
XC5 PLUS MINUS cap_cmim w=33.28u l=33.28u
XC6 PLUS MINUS cap_cmim w=33.28u l=33.28u
.ends
