* bench_standin_rppd  ideal load set with RREP 1.2 % high

.subckt rppd_array_load RL_A RL_B RREP_A RREP_B RS_A RS_B VSS
Rl   RL_A   RL_B   165
Rrep RREP_A RREP_B 8349
Rs   RS_A   RS_B   8085
.ends
