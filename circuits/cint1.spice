* ---------------------------------------------------------------------------
* cint1.spice    first complex integrator, drawn as a unit array
* ---------------------------------------------------------------------------
.subckt cint1 vip vin vqp vqn oip oin oqp oqn di dib dq dqb
+ hold st0 st1 st2 st3 phi_int samp_top samp_bot vrefp vrefn vtgn vtgp vocm vdd vss

xdrive  hold st0 st1 st2 st3 phi_int samp_top samp_bot rst rstb
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 phi phib stop sbot sbotb vdd vss cint_drive

xnet    vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn phi phib stop sbot sbotb
+       ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss cint1_net

xdac    gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb vrefp vrefn vocm vdd vss
+       cint1_dac

xampi   gip gin oip oin vtgn vtgp vocm rst rstb vdd vss ringamp
xampq   gqp gqn oqp oqn vtgn vtgp vocm rst rstb vdd vss ringamp
.ends cint1

* ---------------------------------------------------------------------------
* Capacitor network
* ---------------------------------------------------------------------------
* Every drawn 50 fF unit is its own instance, so LVS compares unit with unit
* and each unit takes its own mismatch draw. The top plate (PLUS) faces the
* amplifier input. The drawn cell carries no wire-load estimates, because
* sign-off's LVS refuses cparasitic and the extraction holds the wiring.
.subckt cint1_net vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn
+ phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss

* input units
xcsip0    tip   bip   cap_cmim  w=5.72u l=5.72u
xcsip1    tip   bip   cap_cmim  w=5.72u l=5.72u
xcsip2    tip   bip   cap_cmim  w=5.72u l=5.72u
xcsip3    tip   bip   cap_cmim  w=5.72u l=5.72u
xcsin0    tin   bin   cap_cmim  w=5.72u l=5.72u
xcsin1    tin   bin   cap_cmim  w=5.72u l=5.72u
xcsin2    tin   bin   cap_cmim  w=5.72u l=5.72u
xcsin3    tin   bin   cap_cmim  w=5.72u l=5.72u
xcsqp0    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcsqp1    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcsqp2    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcsqp3    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcsqn0    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcsqn1    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcsqn2    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcsqn3    tqn   bqn   cap_cmim  w=5.72u l=5.72u

* integrating units, pairs A and B
xciap00   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap01   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap02   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap03   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap04   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap05   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap06   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap07   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap08   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap09   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap10   apg   apo   cap_cmim  w=5.72u l=5.72u
xciap11   apg   apo   cap_cmim  w=5.72u l=5.72u
xcian00   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian01   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian02   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian03   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian04   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian05   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian06   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian07   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian08   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian09   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian10   ang   ano   cap_cmim  w=5.72u l=5.72u
xcian11   ang   ano   cap_cmim  w=5.72u l=5.72u
xcibp00   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp01   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp02   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp03   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp04   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp05   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp06   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp07   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp08   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp09   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp10   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibp11   bpg   bpo   cap_cmim  w=5.72u l=5.72u
xcibn00   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn01   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn02   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn03   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn04   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn05   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn06   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn07   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn08   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn09   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn10   bng   bno   cap_cmim  w=5.72u l=5.72u
xcibn11   bng   bno   cap_cmim  w=5.72u l=5.72u

xsw     vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn
+       phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss
+       tip tin tqp tqn bip bin bqp bqn apg apo ang ano bpg bpo bng bno cint_sw wn=8u wp=8u

.ends cint1_net

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
.subckt cint1_dac gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb
+ vrefp vrefn vocm vdd vss

xcdip0    tip   bip   cap_cmim  w=5.72u l=5.72u
xcdip1    tip   bip   cap_cmim  w=5.72u l=5.72u
xcdip2    tip   bip   cap_cmim  w=5.72u l=5.72u
xcdip3    tip   bip   cap_cmim  w=5.72u l=5.72u
xcdin0    tin   bin   cap_cmim  w=5.72u l=5.72u
xcdin1    tin   bin   cap_cmim  w=5.72u l=5.72u
xcdin2    tin   bin   cap_cmim  w=5.72u l=5.72u
xcdin3    tin   bin   cap_cmim  w=5.72u l=5.72u
xcdqp0    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcdqp1    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcdqp2    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcdqp3    tqp   bqp   cap_cmim  w=5.72u l=5.72u
xcdqn0    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcdqn1    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcdqn2    tqn   bqn   cap_cmim  w=5.72u l=5.72u
xcdqn3    tqn   bqn   cap_cmim  w=5.72u l=5.72u

xsw     gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb
+       vrefp vrefn vocm vdd vss tip tin tqp tqn bip bin bqp bqn refdac_sw

.ends cint1_dac
