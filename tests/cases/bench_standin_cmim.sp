* bench_standin_cmim  ideal 6 pF with 0.1 ohm in series

.subckt cmim_array_cin PLUS MINUS
C1 PLUS inner 6p
R1 inner MINUS 0.1
.ends
