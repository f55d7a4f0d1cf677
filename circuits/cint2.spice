* ---------------------------------------------------------------------------
* cint2.spice    second complex integrator, sized for int2
* ---------------------------------------------------------------------------
.subckt cint2 vip vin vqp vqn oip oin oqp oqn di dib dq dqb
+ hold st0 st1 st2 st3 phi_int samp_top samp_bot vrefp vrefn vtgn vtgp vocm vdd vss

xdrive  hold st0 st1 st2 st3 phi_int samp_top samp_bot rst rstb
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 phi phib stop sbot sbotb vdd vss cint_drive

* int1's outputs are sampled crossed (c1 < 0). The I plates take vrefp on the
* + side when dQ is low and the Q plates when dI is high (a2 = j/2).
* The input gates see int1's outputs, below about 0.45 V, so they are NMOS
* alone: the PMOS gates of the network are tied off at minimum width.
xnet    vin vip vqn vqp gip gin gqp gqn oip oin oqp oqn phi vdd stop sbot vdd
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss cint_net ns=2 ni=4 wn=0.3u wp=0.15u

xdac    gip gin gqp gqn dqb dq di dib phi phib stop sbot sbotb vrefp vrefn vocm vdd vss
+       refdac nd=2

xampi   gip gin oip oin vtgn vtgp vocm rst rstb vdd vss ringamp
xampq   gqp gqn oqp oqn vtgn vtgp vocm rst rstb vdd vss ringamp

* ring amplifiers' output wiring, which the drawn int1 takes from its extraction
xwaoip  oip vss cparasitic c=4f
xwaoin  oin vss cparasitic c=4f
xwaoqp  oqp vss cparasitic c=4f
xwaoqn  oqn vss cparasitic c=4f
.ends cint2
