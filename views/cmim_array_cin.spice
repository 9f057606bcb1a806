* cmim_array_cin
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cin PLUS MINUS
XC1 PLUS MINUS cap_cmim w=31.57u l=31.57u
XC2 PLUS MINUS cap_cmim w=31.57u l=31.57u
XC3 PLUS MINUS cap_cmim w=31.57u l=31.57u
XC4 PLUS MINUS cap_cmim w=31.57u l=31.57u
.ends
