* cmim_array_follower_divider
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_follower_divider PLUS MINUS
XC1 PLUS MINUS cap_cmim w=9.95u l=9.95u
XC2 PLUS MINUS cap_cmim w=9.95u l=9.95u
.ends
