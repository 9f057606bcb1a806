* bench_standin_mirror  ideal 1:4.1 mirror with a 0.6 V diode

.subckt mos_mirror_pmos_k4 IN OUT VDD
Vdiode VDD sense 0.6
Rdiode sense IN 1
Fout   VDD OUT Vdiode 4.1
.ends
