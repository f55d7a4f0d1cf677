* ---------------------------------------------------------------------------
* refdac_sw.spice    reference and plate switches of the feedback DAC
* ---------------------------------------------------------------------------
* While sampling, the bottom plates of each pair are shorted. They were at
* vrefp and vrefn, so they meet at vcm by charge sharing and no switch ever
* has to reach mid-rail from a source. During phi the bit picks the
* references, each switch being a phase device in series with a bit device.
.subckt refdac_sw gip gin gqp gqn di dib dq dqb phi phib stop sbot sbotb
+ vrefp vrefn vocm vdd vss tip tin tqp tqn bip bin bqp bqn

* ---------------------------------------------------------------------------
* Top plates
* ---------------------------------------------------------------------------
xnvip     tip   phi    gip   vss sg13_lv_nmos  w=2u   l=0.13u
xnsip     tip   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvin     tin   phi    gin   vss sg13_lv_nmos  w=2u   l=0.13u
xnsin     tin   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvqp     tqp   phi    gqp   vss sg13_lv_nmos  w=2u   l=0.13u
xnsqp     tqp   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u
xnvqn     tqn   phi    gqn   vss sg13_lv_nmos  w=2u   l=0.13u
xnsqn     tqn   stop   vocm  vss sg13_lv_nmos  w=1u   l=0.13u

* ---------------------------------------------------------------------------
* Reference switches, three gate delays behind phi
* ---------------------------------------------------------------------------
* The bottom plates must leave their references after the top plates have
* left the virtual ground. Opened together, the PMOS path on one plate and the
* NMOS path on the other put unequal charge through the capacitors into the
* virtual ground, a differential error that follows the bits.
xdl1      phi_mid    phib        vdd vss sg13g2_inv_1
xdl2      phib_late  phi_mid     vdd vss sg13g2_inv_1
xdl3      phi_late   phib_late   vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* I references: bip to vrefp and bin to vrefn when di is high
* ---------------------------------------------------------------------------
* each device of a series pair is twice as wide as a single switch
xp1ip     bip   phib_late  mp1i  vdd sg13_lv_pmos  w=4u   l=0.13u
xp2ip     mp1i  dib        vrefp vdd sg13_lv_pmos  w=4u   l=0.13u
xn1ip     bip   phi_late   mn1i  vss sg13_lv_nmos  w=2u   l=0.13u
xn2ip     mn1i  dib        vrefn vss sg13_lv_nmos  w=2u   l=0.13u
xp1in     bin   phib_late  mp2i  vdd sg13_lv_pmos  w=4u   l=0.13u
xp2in     mp2i  di         vrefp vdd sg13_lv_pmos  w=4u   l=0.13u
xn1in     bin   phi_late   mn2i  vss sg13_lv_nmos  w=2u   l=0.13u
xn2in     mn2i  di         vrefn vss sg13_lv_nmos  w=2u   l=0.13u

* ---------------------------------------------------------------------------
* Q references: bqp to vrefp and bqn to vrefn when dq is high
* ---------------------------------------------------------------------------
xp1qp     bqp   phib_late  mp1q  vdd sg13_lv_pmos  w=4u   l=0.13u
xp2qp     mp1q  dqb        vrefp vdd sg13_lv_pmos  w=4u   l=0.13u
xn1qp     bqp   phi_late   mn1q  vss sg13_lv_nmos  w=2u   l=0.13u
xn2qp     mn1q  dqb        vrefn vss sg13_lv_nmos  w=2u   l=0.13u
xp1qn     bqn   phib_late  mp2q  vdd sg13_lv_pmos  w=4u   l=0.13u
xp2qn     mp2q  dq         vrefp vdd sg13_lv_pmos  w=4u   l=0.13u
xn1qn     bqn   phi_late   mn2q  vss sg13_lv_nmos  w=2u   l=0.13u
xn2qn     mn2q  dq         vrefn vss sg13_lv_nmos  w=2u   l=0.13u

* ---------------------------------------------------------------------------
* Bottom-plate equalisation while sampling
* ---------------------------------------------------------------------------
* wide gates, because the last millivolts settle through mid-rail
xnei      bip   sbot   bin   vss sg13_lv_nmos  w=4u   l=0.13u
xpei      bip   sbotb  bin   vdd sg13_lv_pmos  w=4u   l=0.13u
xneq      bqp   sbot   bqn   vss sg13_lv_nmos  w=4u   l=0.13u
xpeq      bqp   sbotb  bqn   vdd sg13_lv_pmos  w=4u   l=0.13u
.ends refdac_sw
