* bench_standin_startup  ideal reference whose outputs follow the supplies

* Every output is regulated once its supply is at full value. TWIN leaves
* the band between 20 and 21 us, and floor_loss, which the test sets, cuts
* FLOOR in every transient.

.subckt gavbias_reference VDD VSS REP TWIN TAIL SINK FLOOR
Brep    REP   VSS  i = 10u * min(v(REP, VSS) / 0.96, 1)
Btwin   VDD   TWIN i = 5u  * min(v(VDD, VSS) / 1.2, 1) * (1 + 0.1 * (time > 20u) * (time < 21u))
Btail   VDD   TAIL i = 10u * min(v(VDD, VSS) / 1.2, 1)
Bsink   SINK  VSS  i = 50u * min(v(VDD, VSS) / 1.2, 1)
Bfloor  VDD   FLOOR i = 4u * min(v(VDD, VSS) / 1.2, 1) * (1 - floor_loss * (time > 1n))
.ends
