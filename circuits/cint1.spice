* ---------------------------------------------------------------------------
* cint1.spice    first complex integrator, sized for int1
* ---------------------------------------------------------------------------
.subckt cint1 vip vin vqp vqn oip oin oqp oqn di dib dq dqb
+ hold st0 st1 st2 st3 phi_int samp_top samp_bot vrefp vrefn vtgn vtgp vocm vdd vss

xdrive  hold st0 st1 st2 st3 phi_int samp_top samp_bot rst rstb
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 phi phib stop sbot sbotb vdd vss cint_drive

xnet    vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn phi phib stop sbot sbotb
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss cint_net ns=4 ni=12

xdac    gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb vrefp vrefn vocm vdd vss
+       refdac nd=4

xampi   gip gin oip oin vtgn vtgp vocm rst rstb vdd vss ringamp
xampq   gqp gqn oqp oqn vtgn vtgp vocm rst rstb vdd vss ringamp
.ends cint1
