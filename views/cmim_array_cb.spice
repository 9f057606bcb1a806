* cmim_array_cb
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cb PLUS MINUS
XC1 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC2 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC3 PLUS MINUS cap_cmim w=18.2u l=18.2u
XC4 PLUS MINUS cap_cmim w=18.2u l=18.2u
.ends
