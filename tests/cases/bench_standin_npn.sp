* bench_standin_npn  ideal transistor with 2 ohm of emitter resistance

.subckt npn_array_driver C B E VSS
Q1 C B E qideal
.model qideal npn is=1e-15 nf=1.018 bf=1e9 re=2
.ends
