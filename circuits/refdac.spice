* ---------------------------------------------------------------------------
* refdac.spice    reference-switched capacitor feedback DAC of int2
* ---------------------------------------------------------------------------
.subckt refdac gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb
+ vrefp vrefn vocm vdd vss nd=4

* top plate (PLUS) towards the amplifier input
xcdip     tip   bip   cap_cmim  w=5.72u l={nd*5.72u}
xcdin     tin   bin   cap_cmim  w=5.72u l={nd*5.72u}
xcdqp     tqp   bqp   cap_cmim  w=5.72u l={nd*5.72u}
xcdqn     tqn   bqn   cap_cmim  w=5.72u l={nd*5.72u}

xsw       gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb
+         vrefp vrefn vocm vdd vss tip tin tqp tqn bip bin bqp bqn refdac_sw

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
xwtip     tip   vss   cparasitic c=2f
xwtin     tin   vss   cparasitic c=2f
xwtqp     tqp   vss   cparasitic c=2f
xwtqn     tqn   vss   cparasitic c=2f
xwbip     bip   vss   cparasitic c=3f
xwbin     bin   vss   cparasitic c=3f
xwbqp     bqp   vss   cparasitic c=3f
xwbqn     bqn   vss   cparasitic c=3f
.ends refdac
