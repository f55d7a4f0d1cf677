* cint1 with wiring on its virtual grounds and outputs only
.subckt cint1 vip vin vqp vqn oip oin oqp oqn di dib dq dqb hold st0 st1 st2 st3 phi_int samp_top samp_bot
+ vrefp vrefn vtgn vtgp vocm vdd vss
Cw0 gip vss 20e-15
Cw1 gip gin 5e-15
Cw2 gqp vss 22e-15
Cw3 gqn vss 21e-15
Cw4 oip vss 10e-15
Cw5 oin oqn 2e-15
Cw6 oqp vss 12e-15
.ends cint1
