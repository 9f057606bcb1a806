* cmim_array_cdet
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cdet PLUS MINUS
XC1 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC2 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC3 PLUS MINUS cap_cmim w=9.08u l=9.08u
XC4 PLUS MINUS cap_cmim w=9.08u l=9.08u
.ends
