* ---------------------------------------------------------------------------
* cint_net.spice    capacitor network of int2 with its switches
* ---------------------------------------------------------------------------
* Each capacitor is one cap_cmim as long as ns or ni 50 fF units end to end,
* so its area, and so its mismatch draw, equals that of a unit array. The top
* plate (PLUS) faces the amplifier input.
.subckt cint_net vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn
+ phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss ns=4 ni=12 wn=8u wp=8u

* ---------------------------------------------------------------------------
* Input capacitors
* ---------------------------------------------------------------------------
xcsip     tip   bip   cap_cmim  w=5.72u l={ns*5.72u}
xcsin     tin   bin   cap_cmim  w=5.72u l={ns*5.72u}
xcsqp     tqp   bqp   cap_cmim  w=5.72u l={ns*5.72u}
xcsqn     tqn   bqn   cap_cmim  w=5.72u l={ns*5.72u}

* ---------------------------------------------------------------------------
* Integrating pairs A and B, plates g (amplifier input) and o (output)
* ---------------------------------------------------------------------------
xciap     apg   apo   cap_cmim  w=5.72u l={ni*5.72u}
xcian     ang   ano   cap_cmim  w=5.72u l={ni*5.72u}
xcibp     bpg   bpo   cap_cmim  w=5.72u l={ni*5.72u}
xcibn     bng   bno   cap_cmim  w=5.72u l={ni*5.72u}

xsw       vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn
+         phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss
+         tip tin tqp tqn bip bin bqp bqn apg apo ang ano bpg bpo bng bno cint_sw wn={wn} wp={wp}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
xwgip     gip   vss   cparasitic  c=6f
xwoip     oip   vss   cparasitic  c=10f
xwtip     tip   vss   cparasitic  c=2f
xwbip     bip   vss   cparasitic  c=3f
xwgin     gin   vss   cparasitic  c=6f
xwoin     oin   vss   cparasitic  c=10f
xwtin     tin   vss   cparasitic  c=2f
xwbin     bin   vss   cparasitic  c=3f
xwgqp     gqp   vss   cparasitic  c=6f
xwoqp     oqp   vss   cparasitic  c=10f
xwtqp     tqp   vss   cparasitic  c=2f
xwbqp     bqp   vss   cparasitic  c=3f
xwgqn     gqn   vss   cparasitic  c=6f
xwoqn     oqn   vss   cparasitic  c=10f
xwtqn     tqn   vss   cparasitic  c=2f
xwbqn     bqn   vss   cparasitic  c=3f
xwapg     apg   vss   cparasitic  c=3f
xwapo     apo   vss   cparasitic  c=3f
xwang     ang   vss   cparasitic  c=3f
xwano     ano   vss   cparasitic  c=3f
xwbpg     bpg   vss   cparasitic  c=3f
xwbpo     bpo   vss   cparasitic  c=3f
xwbng     bng   vss   cparasitic  c=3f
xwbno     bno   vss   cparasitic  c=3f
.ends cint_net
