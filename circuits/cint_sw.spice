* ---------------------------------------------------------------------------
* cint_sw.spice    swap, top-plate and bottom-plate switches of an integrator
* ---------------------------------------------------------------------------
* The virtual ground and the outputs sit at vocm, 0.225 of vdd, not at vcm. A
* transmission gate at mid-rail is near 100 kohm at ss, 1.08 V and -20 C, so
* every switch on the virtual ground and on the outputs is an NMOS near ground.
* int2's network and int1's drawn unit array hold the same switches.
.subckt cint_sw vip vin vqp vqn gip gin gqp gqn oip oin oqp oqn
+ phi phib stop sbot sbotb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 vocm vdd vss
+ tip tin tqp tqn bip bin bqp bqn apg apo ang ano bpg bpo bng bno wn=8u wp=8u

* ---------------------------------------------------------------------------
* Top plates on the virtual ground during phi, on vocm while sampling
* ---------------------------------------------------------------------------
* top-plate switches: NMOS at vocm, where they have most of the supply as drive
xnvip     tip   phi    gip   vss sg13_lv_nmos  w=2u   l=0.13u
xnsip     tip   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvin     tin   phi    gin   vss sg13_lv_nmos  w=2u   l=0.13u
xnsin     tin   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvqp     tqp   phi    gqp   vss sg13_lv_nmos  w=2u   l=0.13u
xnsqp     tqp   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvqn     tqn   phi    gqn   vss sg13_lv_nmos  w=2u   l=0.13u
xnsqn     tqn   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u

* ---------------------------------------------------------------------------
* Bottom plates on the input while sampling, shorted in pairs during phi
* ---------------------------------------------------------------------------
* Shorting the pair moves only the differential charge, so the input common
* mode never reaches the integrators. int1's input sits at vcm, where these
* gates are weakest, so they are wide (wn, wp). int2's input is int1's output,
* below about 0.45 V, so it takes narrow NMOS gates and ties the PMOS off:
* wide off gates there leaked millivolts per phase at ff and 85 C.
xnbip     bip   sbot   vip   vss sg13_lv_nmos  w={wn} l=0.13u
xpbip     bip   sbotb  vip   vdd sg13_lv_pmos  w={wp} l=0.13u
xnbin     bin   sbot   vin   vss sg13_lv_nmos  w={wn} l=0.13u
xpbin     bin   sbotb  vin   vdd sg13_lv_pmos  w={wp} l=0.13u
xnxi      bip   phi    bin   vss sg13_lv_nmos  w={wn} l=0.13u
xpxi      bip   phib   bin   vdd sg13_lv_pmos  w={wp} l=0.13u
xnbqp     bqp   sbot   vqp   vss sg13_lv_nmos  w={wn} l=0.13u
xpbqp     bqp   sbotb  vqp   vdd sg13_lv_pmos  w={wp} l=0.13u
xnbqn     bqn   sbot   vqn   vss sg13_lv_nmos  w={wn} l=0.13u
xpbqn     bqn   sbotb  vqn   vdd sg13_lv_pmos  w={wp} l=0.13u
xnxq      bqp   phi    bqn   vss sg13_lv_nmos  w={wn} l=0.13u
xpxq      bqp   phib   bqn   vdd sg13_lv_pmos  w={wp} l=0.13u


* ---------------------------------------------------------------------------
* Pair A switches, one NMOS per plate and mode
* ---------------------------------------------------------------------------
* 4u: the plates stay below about 0.45 V, where a wide NMOS still conducts well
* mode 0, I direct
xna0pg    apg   ca0    gip   vss sg13_lv_nmos  w=4u   l=0.13u
xna0po    apo   ca0    oip   vss sg13_lv_nmos  w=4u   l=0.13u
xna0ng    ang   ca0    gin   vss sg13_lv_nmos  w=4u   l=0.13u
xna0no    ano   ca0    oin   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 1, Q direct
xna1pg    apg   ca1    gqp   vss sg13_lv_nmos  w=4u   l=0.13u
xna1po    apo   ca1    oqp   vss sg13_lv_nmos  w=4u   l=0.13u
xna1ng    ang   ca1    gqn   vss sg13_lv_nmos  w=4u   l=0.13u
xna1no    ano   ca1    oqn   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 2, I crossed
xna2pg    apg   ca2    gin   vss sg13_lv_nmos  w=4u   l=0.13u
xna2po    apo   ca2    oin   vss sg13_lv_nmos  w=4u   l=0.13u
xna2ng    ang   ca2    gip   vss sg13_lv_nmos  w=4u   l=0.13u
xna2no    ano   ca2    oip   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 3, Q crossed
xna3pg    apg   ca3    gqn   vss sg13_lv_nmos  w=4u   l=0.13u
xna3po    apo   ca3    oqn   vss sg13_lv_nmos  w=4u   l=0.13u
xna3ng    ang   ca3    gqp   vss sg13_lv_nmos  w=4u   l=0.13u
xna3no    ano   ca3    oqp   vss sg13_lv_nmos  w=4u   l=0.13u

* ---------------------------------------------------------------------------
* Pair B switches, one NMOS per plate and mode
* ---------------------------------------------------------------------------
* mode 0, I direct
xnb0pg    bpg   cb0    gip   vss sg13_lv_nmos  w=4u   l=0.13u
xnb0po    bpo   cb0    oip   vss sg13_lv_nmos  w=4u   l=0.13u
xnb0ng    bng   cb0    gin   vss sg13_lv_nmos  w=4u   l=0.13u
xnb0no    bno   cb0    oin   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 1, Q direct
xnb1pg    bpg   cb1    gqp   vss sg13_lv_nmos  w=4u   l=0.13u
xnb1po    bpo   cb1    oqp   vss sg13_lv_nmos  w=4u   l=0.13u
xnb1ng    bng   cb1    gqn   vss sg13_lv_nmos  w=4u   l=0.13u
xnb1no    bno   cb1    oqn   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 2, I crossed
xnb2pg    bpg   cb2    gin   vss sg13_lv_nmos  w=4u   l=0.13u
xnb2po    bpo   cb2    oin   vss sg13_lv_nmos  w=4u   l=0.13u
xnb2ng    bng   cb2    gip   vss sg13_lv_nmos  w=4u   l=0.13u
xnb2no    bno   cb2    oip   vss sg13_lv_nmos  w=4u   l=0.13u

* mode 3, Q crossed
xnb3pg    bpg   cb3    gqn   vss sg13_lv_nmos  w=4u   l=0.13u
xnb3po    bpo   cb3    oqn   vss sg13_lv_nmos  w=4u   l=0.13u
xnb3ng    bng   cb3    gqp   vss sg13_lv_nmos  w=4u   l=0.13u
xnb3no    bno   cb3    oqp   vss sg13_lv_nmos  w=4u   l=0.13u
.ends cint_sw
