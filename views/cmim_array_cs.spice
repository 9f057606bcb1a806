* cmim_array_cs
* written by the gavbias generator (python3 -m gavbias build), do not edit

.subckt cmim_array_cs PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=8.11u l=8.11u
XC2 PLUS MINUS cap_cmim w=8.11u l=8.11u
XCD1 VSS VSS cap_cmim w=8.11u l=8.11u
XCD2 VSS VSS cap_cmim w=8.11u l=8.11u
XCD3 VSS VSS cap_cmim w=8.11u l=8.11u
XCD4 VSS VSS cap_cmim w=8.11u l=8.11u
XCD5 VSS VSS cap_cmim w=8.11u l=8.11u
XCD6 VSS VSS cap_cmim w=8.11u l=8.11u
XCD7 VSS VSS cap_cmim w=8.11u l=8.11u
XCD8 VSS VSS cap_cmim w=8.11u l=8.11u
XCD9 VSS VSS cap_cmim w=8.11u l=8.11u
XCD10 VSS VSS cap_cmim w=8.11u l=8.11u
.ends
