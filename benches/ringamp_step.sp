* ring amplifier settle bench
* ---------------------------------------------------------------------------
* ringamp_step.sp      int1 and int2 settling, ringing, reset and power
* ---------------------------------------------------------------------------
* Run as "ngspice -b ringamp_step.sp <corner header>" from a folder that
* holds the PSP .spiceinit. The header comes second so the first line stays
* the title. Set tcode below to the trim code under test. Conversion 0
* starts from empty pairs in both runs, so it is the clean reference step.
* Later conversions inherit each run's own history, and a dead-zone stop
* that differs between the runs shows up in their figures.

.include /work/main/circuits/ringamp.spice
.include /work/main/circuits/trimladder.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4
.param s=1 tcode=8

* ---------------------------------------------------------------------------
* Supplies, references and trim
* ---------------------------------------------------------------------------
* Each amplifier has its own supply so that its power can be read alone.
vdd       vdd     0  {vdd}
vdda1     vdda1   0  {vdd}
vdda2     vdda2   0  {vdd}
vtrim3    trim3   0  {(floor(tcode/8)-2*floor(tcode/16))*vdd}
vtrim2    trim2   0  {(floor(tcode/4)-2*floor(tcode/8))*vdd}
vtrim1    trim1   0  {(floor(tcode/2)-2*floor(tcode/4))*vdd}
vtrim0    trim0   0  {(floor(tcode/1)-2*floor(tcode/2))*vdd}
xtrim     trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd 0 trimladder

* ---------------------------------------------------------------------------
* Phase sources and kit-cell drivers, 50 ps edges
* ---------------------------------------------------------------------------
* Reset falls 0.1 ns before the pairs connect and rises 0.1 ns after they
* open, the break-before-make of the real drivers. A 20 ns reset leads in,
* with the first samples taken during it.
vhold1    hold1_s 0 pwl(0 0 {20.1*s*1n} 0 {20.1*s*1n+50p} {vdd} {85*s*1n} {vdd} {85*s*1n+50p} 0 {120.1*s*1n} 0 {120.1*s*1n+50p} {vdd} {185*s*1n} {vdd} {185*s*1n+50p} 0 {220.1*s*1n} 0 {220.1*s*1n+50p} {vdd} {285*s*1n} {vdd} {285*s*1n+50p} 0 {320.1*s*1n} 0 {320.1*s*1n+50p} {vdd} {385*s*1n} {vdd} {385*s*1n+50p} 0)
vrst1     rst1_s 0 pwl(0 {vdd} {19.9*s*1n} {vdd} {19.9*s*1n+50p} 0 {85.1*s*1n} 0 {85.1*s*1n+50p} {vdd} {119.9*s*1n} {vdd} {119.9*s*1n+50p} 0 {185.1*s*1n} 0 {185.1*s*1n+50p} {vdd} {219.9*s*1n} {vdd} {219.9*s*1n+50p} 0 {285.1*s*1n} 0 {285.1*s*1n+50p} {vdd} {319.9*s*1n} {vdd} {319.9*s*1n+50p} 0 {385.1*s*1n} 0 {385.1*s*1n+50p} {vdd} {419.9*s*1n} {vdd} {419.9*s*1n+50p} 0)
vhold2    hold2_s 0 pwl(0 0 {20.1*s*1n} 0 {20.1*s*1n+50p} {vdd} {70*s*1n} {vdd} {70*s*1n+50p} 0 {120.1*s*1n} 0 {120.1*s*1n+50p} {vdd} {170*s*1n} {vdd} {170*s*1n+50p} 0 {220.1*s*1n} 0 {220.1*s*1n+50p} {vdd} {270*s*1n} {vdd} {270*s*1n+50p} 0 {320.1*s*1n} 0 {320.1*s*1n+50p} {vdd} {370*s*1n} {vdd} {370*s*1n+50p} 0)
vrst2     rst2_s 0 pwl(0 {vdd} {19.9*s*1n} {vdd} {19.9*s*1n+50p} 0 {70.1*s*1n} 0 {70.1*s*1n+50p} {vdd} {119.9*s*1n} {vdd} {119.9*s*1n+50p} 0 {170.1*s*1n} 0 {170.1*s*1n+50p} {vdd} {219.9*s*1n} {vdd} {219.9*s*1n+50p} 0 {270.1*s*1n} 0 {270.1*s*1n+50p} {vdd} {319.9*s*1n} {vdd} {319.9*s*1n+50p} 0 {370.1*s*1n} 0 {370.1*s*1n+50p} {vdd} {419.9*s*1n} {vdd} {419.9*s*1n+50p} 0)
vphi      phi_s 0 pwl(0 0 {20*s*1n} 0 {20*s*1n+50p} {vdd} {60*s*1n} {vdd} {60*s*1n+50p} 0 {120*s*1n} 0 {120*s*1n+50p} {vdd} {160*s*1n} {vdd} {160*s*1n+50p} 0 {220*s*1n} 0 {220*s*1n+50p} {vdd} {260*s*1n} {vdd} {260*s*1n+50p} 0 {320*s*1n} 0 {320*s*1n+50p} {vdd} {360*s*1n} {vdd} {360*s*1n+50p} 0)
vstop1    stop1_s 0 pwl(0 {vdd} {19.5*s*1n} {vdd} {19.5*s*1n+50p} 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {95*s*1n} {vdd} {95*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {195*s*1n} {vdd} {195*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {295*s*1n} {vdd} {295*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {395*s*1n} {vdd} {395*s*1n+50p} 0)
vsbot1    sbot1_s 0 pwl(0 {vdd} {19.7*s*1n} {vdd} {19.7*s*1n+50p} 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {100*s*1n} {vdd} {100*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {200*s*1n} {vdd} {200*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {300*s*1n} {vdd} {300*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {400*s*1n} {vdd} {400*s*1n+50p} 0)
vstop2    stop2_s 0 pwl(0 {vdd} {19.5*s*1n} {vdd} {19.5*s*1n+50p} 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {80*s*1n} {vdd} {80*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {180*s*1n} {vdd} {180*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {280*s*1n} {vdd} {280*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {380*s*1n} {vdd} {380*s*1n+50p} 0)
vsbot2    sbot2_s 0 pwl(0 {vdd} {19.7*s*1n} {vdd} {19.7*s*1n+50p} 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {85*s*1n} {vdd} {85*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {185*s*1n} {vdd} {185*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {285*s*1n} {vdd} {285*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {385*s*1n} {vdd} {385*s*1n+50p} 0)
xdconn1    conn1   hold1_s vdd 0 sg13g2_buf_2
xdrst1     rst1    rst1_s vdd 0 sg13g2_buf_2
xdrst1b    rst1b   rst1_s vdd 0 sg13g2_inv_2
xdconn2    conn2   hold2_s vdd 0 sg13g2_buf_2
xdrst2     rst2    rst2_s vdd 0 sg13g2_buf_2
xdrst2b    rst2b   rst2_s vdd 0 sg13g2_inv_2
xdphi      phi     phi_s vdd 0 sg13g2_buf_4
xdphib     phib    phi_s vdd 0 sg13g2_inv_4
xdstop1    stop1   stop1_s vdd 0 sg13g2_buf_2
xdsbot1    sbot1   sbot1_s vdd 0 sg13g2_buf_4
xdsbot1b   sbot1b  sbot1_s vdd 0 sg13g2_inv_4
xdstop2    stop2   stop2_s vdd 0 sg13g2_buf_2
xdsbot2    sbot2   sbot2_s vdd 0 sg13g2_buf_4
xdsbot2b   sbot2b  sbot2_s vdd 0 sg13g2_inv_4

* ---------------------------------------------------------------------------
* Inputs and DAC references through 100 ohm and 50 ohm
* ---------------------------------------------------------------------------
* The input for conversion k is sampled during conversion k-1 and the
* reference pair swaps between conversions.
vu1p     u1p_s 0 pwl(0 {vdd/2+0.25} {30*s*1n} {vdd/2+0.25} {30*s*1n+100p} {vdd/2-0.25} {130*s*1n} {vdd/2-0.25} {130*s*1n+100p} {vdd/2+0.25} {230*s*1n} {vdd/2+0.25} {230*s*1n+100p} {vdd/2-0.25})
ru1p     u1p_s u1p 100
vr1p     r1p_s 0 pwl(0 {vdd/2-0.2} {90*s*1n} {vdd/2-0.2} {90*s*1n+100p} {vdd/2+0.2} {190*s*1n} {vdd/2+0.2} {190*s*1n+100p} {vdd/2-0.2} {290*s*1n} {vdd/2-0.2} {290*s*1n+100p} {vdd/2+0.2})
rr1p     r1p_s r1p 50
vu1n     u1n_s 0 pwl(0 {vdd/2-0.25} {30*s*1n} {vdd/2-0.25} {30*s*1n+100p} {vdd/2+0.25} {130*s*1n} {vdd/2+0.25} {130*s*1n+100p} {vdd/2-0.25} {230*s*1n} {vdd/2-0.25} {230*s*1n+100p} {vdd/2+0.25})
ru1n     u1n_s u1n 100
vr1n     r1n_s 0 pwl(0 {vdd/2+0.2} {90*s*1n} {vdd/2+0.2} {90*s*1n+100p} {vdd/2-0.2} {190*s*1n} {vdd/2-0.2} {190*s*1n+100p} {vdd/2+0.2} {290*s*1n} {vdd/2+0.2} {290*s*1n+100p} {vdd/2-0.2})
rr1n     r1n_s r1n 50
vu2p     u2p_s 0 pwl(0 {vdd/6+0.1} {30*s*1n} {vdd/6+0.1} {30*s*1n+100p} {vdd/6-0.1} {130*s*1n} {vdd/6-0.1} {130*s*1n+100p} {vdd/6+0.1} {230*s*1n} {vdd/6+0.1} {230*s*1n+100p} {vdd/6-0.1})
ru2p     u2p_s u2p 100
vr2p     r2p_s 0 pwl(0 {vdd/2-0.2} {90*s*1n} {vdd/2-0.2} {90*s*1n+100p} {vdd/2+0.2} {190*s*1n} {vdd/2+0.2} {190*s*1n+100p} {vdd/2-0.2} {290*s*1n} {vdd/2-0.2} {290*s*1n+100p} {vdd/2+0.2})
rr2p     r2p_s r2p 50
vu2n     u2n_s 0 pwl(0 {vdd/6-0.1} {30*s*1n} {vdd/6-0.1} {30*s*1n+100p} {vdd/6+0.1} {130*s*1n} {vdd/6+0.1} {130*s*1n+100p} {vdd/6-0.1} {230*s*1n} {vdd/6-0.1} {230*s*1n+100p} {vdd/6+0.1})
ru2n     u2n_s u2n 100
vr2n     r2n_s 0 pwl(0 {vdd/2+0.2} {90*s*1n} {vdd/2+0.2} {90*s*1n+100p} {vdd/2-0.2} {190*s*1n} {vdd/2-0.2} {190*s*1n+100p} {vdd/2+0.2} {290*s*1n} {vdd/2+0.2} {290*s*1n+100p} {vdd/2-0.2})
rr2n     r2n_s r2n 50

* The wire loads hold the network's wire plus three idle pair switches.
* ---------------------------------------------------------------------------
* int1 network, one path, switch sizes as in cint_net and refdac
* ---------------------------------------------------------------------------
xcs1p    ts1p bs1p cap_cmim w=5.72u l=22.88u
xcd1p    td1p bd1p cap_cmim w=5.72u l=22.88u
xci1p    ca1p cb1p cap_cmim w=5.72u l=68.64u
xnsg1p   ts1p phi    g1p   0 sg13_lv_nmos w=2u l=0.13u
xnsv1p   ts1p stop1  vocm 0 sg13_lv_nmos w=1u l=0.13u
xndg1p   td1p phi    g1p   0 sg13_lv_nmos w=2u l=0.13u
xndv1p   td1p stop1  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnbu1p   bs1p sbot1  u1p 0   sg13_lv_nmos w=8u l=0.13u
xpbu1p   bs1p sbot1b u1p vdd sg13_lv_pmos w=8u l=0.13u
xnbr1p   bd1p phi    r1p 0   sg13_lv_nmos w=4u l=0.13u
xpbr1p   bd1p phib   r1p vdd sg13_lv_pmos w=4u l=0.13u
xnpg1p   ca1p conn1  g1p   0 sg13_lv_nmos w=4u l=0.13u
xnpo1p   cb1p conn1  o1p   0 sg13_lv_nmos w=4u l=0.13u
xwg1p    g1p 0 cparasitic c=16f
xwo1p    o1p 0 cparasitic c=20f
xcs1n    ts1n bs1n cap_cmim w=5.72u l=22.88u
xcd1n    td1n bd1n cap_cmim w=5.72u l=22.88u
xci1n    ca1n cb1n cap_cmim w=5.72u l=68.64u
xnsg1n   ts1n phi    g1n   0 sg13_lv_nmos w=2u l=0.13u
xnsv1n   ts1n stop1  vocm 0 sg13_lv_nmos w=1u l=0.13u
xndg1n   td1n phi    g1n   0 sg13_lv_nmos w=2u l=0.13u
xndv1n   td1n stop1  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnbu1n   bs1n sbot1  u1n 0   sg13_lv_nmos w=8u l=0.13u
xpbu1n   bs1n sbot1b u1n vdd sg13_lv_pmos w=8u l=0.13u
xnbr1n   bd1n phi    r1n 0   sg13_lv_nmos w=4u l=0.13u
xpbr1n   bd1n phib   r1n vdd sg13_lv_pmos w=4u l=0.13u
xnpg1n   ca1n conn1  g1n   0 sg13_lv_nmos w=4u l=0.13u
xnpo1n   cb1n conn1  o1n   0 sg13_lv_nmos w=4u l=0.13u
xwg1n    g1n 0 cparasitic c=16f
xwo1n    o1n 0 cparasitic c=20f
xnbx1     bs1p phi   bs1n 0   sg13_lv_nmos w=8u l=0.13u
xpbx1     bs1p phib  bs1n vdd sg13_lv_pmos w=8u l=0.13u
xnde1     bd1p sbot1  bd1n 0   sg13_lv_nmos w=4u l=0.13u
xpde1     bd1p sbot1b bd1n vdd sg13_lv_pmos w=4u l=0.13u
xa1       g1p g1n o1p o1n vtgn vtgp vocm rst1 rst1b vdda1 0 ringamp

* ---------------------------------------------------------------------------
* int2 network, one path, switch sizes as in cint_net and refdac
* ---------------------------------------------------------------------------
xcs2p    ts2p bs2p cap_cmim w=5.72u l=11.44u
xcd2p    td2p bd2p cap_cmim w=5.72u l=11.44u
xci2p    ca2p cb2p cap_cmim w=5.72u l=22.88u
xnsg2p   ts2p phi    g2p   0 sg13_lv_nmos w=2u l=0.13u
xnsv2p   ts2p stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xndg2p   td2p phi    g2p   0 sg13_lv_nmos w=2u l=0.13u
xndv2p   td2p stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnbu2p   bs2p sbot2  u2p 0   sg13_lv_nmos w=8u l=0.13u
xpbu2p   bs2p sbot2b u2p vdd sg13_lv_pmos w=8u l=0.13u
xnbr2p   bd2p phi    r2p 0   sg13_lv_nmos w=4u l=0.13u
xpbr2p   bd2p phib   r2p vdd sg13_lv_pmos w=4u l=0.13u
xnpg2p   ca2p conn2  g2p   0 sg13_lv_nmos w=4u l=0.13u
xnpo2p   cb2p conn2  o2p   0 sg13_lv_nmos w=4u l=0.13u
xwg2p    g2p 0 cparasitic c=16f
xwo2p    o2p 0 cparasitic c=20f
xcs2n    ts2n bs2n cap_cmim w=5.72u l=11.44u
xcd2n    td2n bd2n cap_cmim w=5.72u l=11.44u
xci2n    ca2n cb2n cap_cmim w=5.72u l=22.88u
xnsg2n   ts2n phi    g2n   0 sg13_lv_nmos w=2u l=0.13u
xnsv2n   ts2n stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xndg2n   td2n phi    g2n   0 sg13_lv_nmos w=2u l=0.13u
xndv2n   td2n stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnbu2n   bs2n sbot2  u2n 0   sg13_lv_nmos w=8u l=0.13u
xpbu2n   bs2n sbot2b u2n vdd sg13_lv_pmos w=8u l=0.13u
xnbr2n   bd2n phi    r2n 0   sg13_lv_nmos w=4u l=0.13u
xpbr2n   bd2n phib   r2n vdd sg13_lv_pmos w=4u l=0.13u
xnpg2n   ca2n conn2  g2n   0 sg13_lv_nmos w=4u l=0.13u
xnpo2n   cb2n conn2  o2n   0 sg13_lv_nmos w=4u l=0.13u
xwg2n    g2n 0 cparasitic c=16f
xwo2n    o2n 0 cparasitic c=20f
xnbx2     bs2p phi   bs2n 0   sg13_lv_nmos w=8u l=0.13u
xpbx2     bs2p phib  bs2n vdd sg13_lv_pmos w=8u l=0.13u
xnde2     bd2p sbot2  bd2n 0   sg13_lv_nmos w=4u l=0.13u
xpde2     bd2p sbot2b bd2n vdd sg13_lv_pmos w=4u l=0.13u
xa2       g2p g2n o2p o2n vtgn vtgp vocm rst2 rst2b vdda2 0 ringamp

* ---------------------------------------------------------------------------
* Loads: int2's input capacitors on int1, a comparator input on int2
* ---------------------------------------------------------------------------
xlcp      ltp lbp cap_cmim w=5.72u l=11.44u
xnlop     lbp sbot2  o1p 0   sg13_lv_nmos w=8u l=0.13u
xplop     lbp sbot2b o1p vdd sg13_lv_pmos w=8u l=0.13u
xnlvp     ltp stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnlgp     ltp phi    vocm 0 sg13_lv_nmos w=2u l=0.13u
xcmpp     o2p 0 cparasitic c=10f
xlcn      ltn lbn cap_cmim w=5.72u l=11.44u
xnlon     lbn sbot2  o1n 0   sg13_lv_nmos w=8u l=0.13u
xplon     lbn sbot2b o1n vdd sg13_lv_pmos w=8u l=0.13u
xnlvn     ltn stop2  vocm 0 sg13_lv_nmos w=1u l=0.13u
xnlgn     ltn phi    vocm 0 sg13_lv_nmos w=2u l=0.13u
xcmpn     o2n 0 cparasitic c=10f
xnlx      lbp phi  lbn 0   sg13_lv_nmos w=8u l=0.13u
xplx      lbp phib lbn vdd sg13_lv_pmos w=8u l=0.13u

* empty pairs, DAC plates at vcm
.ic v(ca1p)={vdd/6} v(cb1p)={vdd/6} v(bd1p)={vdd/2} v(ca1n)={vdd/6} v(cb1n)={vdd/6} v(bd1n)={vdd/2} v(ca2p)={vdd/6} v(cb2p)={vdd/6} v(bd2p)={vdd/2} v(ca2n)={vdd/6} v(cb2n)={vdd/6} v(bd2n)={vdd/2}

.control
set num_threads=1
* companion run with every phase 8 times longer gives the final values
alterparam s=8
reset
tran 0.8n 3360n
let vd1 = v(o1p)-v(o1n)
let vd2 = v(o2p)-v(o2n)
meas tran f1k0 find vd1 at=479n
meas tran f2k0 find vd2 at=479n
meas tran f1k1 find vd1 at=1279n
meas tran f2k1 find vd2 at=1279n
meas tran f1k2 find vd1 at=2079n
meas tran f2k2 find vd2 at=2079n
meas tran f1k3 find vd1 at=2879n
meas tran f2k3 find vd2 at=2879n
set slow = $curplot

alterparam s=1
reset
tran 0.1n 420n
let vd1 = v(o1p)-v(o1n)
let vd2 = v(o2p)-v(o2n)
let tns = time*1e9
echo
echo "conv amp  final_mv  settle_ns  ring_mv  reset_p_mv  reset_n_mv"
let fin = {$slow}.f1k0
let err = abs(vd1 - fin)
let win = (tns ge 20) * (tns le 60)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 20)
let win = (tns ge 55) * (tns le 60)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 115) * (tns le 119.8)
let rp = (vecmax(v(o1p) * win - 9 * (1 - win)) - vecmin(v(o1p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o1n) * win - 9 * (1 - win)) - vecmin(v(o1n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "0    int1  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f2k0
let err = abs(vd2 - fin)
let win = (tns ge 20) * (tns le 60)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 20)
let win = (tns ge 55) * (tns le 60)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 115) * (tns le 119.8)
let rp = (vecmax(v(o2p) * win - 9 * (1 - win)) - vecmin(v(o2p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o2n) * win - 9 * (1 - win)) - vecmin(v(o2n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "0    int2  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f1k1
let err = abs(vd1 - fin)
let win = (tns ge 120) * (tns le 160)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 120)
let win = (tns ge 155) * (tns le 160)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 215) * (tns le 219.8)
let rp = (vecmax(v(o1p) * win - 9 * (1 - win)) - vecmin(v(o1p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o1n) * win - 9 * (1 - win)) - vecmin(v(o1n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "1    int1  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f2k1
let err = abs(vd2 - fin)
let win = (tns ge 120) * (tns le 160)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 120)
let win = (tns ge 155) * (tns le 160)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 215) * (tns le 219.8)
let rp = (vecmax(v(o2p) * win - 9 * (1 - win)) - vecmin(v(o2p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o2n) * win - 9 * (1 - win)) - vecmin(v(o2n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "1    int2  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f1k2
let err = abs(vd1 - fin)
let win = (tns ge 220) * (tns le 260)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 220)
let win = (tns ge 255) * (tns le 260)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 315) * (tns le 319.8)
let rp = (vecmax(v(o1p) * win - 9 * (1 - win)) - vecmin(v(o1p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o1n) * win - 9 * (1 - win)) - vecmin(v(o1n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "2    int1  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f2k2
let err = abs(vd2 - fin)
let win = (tns ge 220) * (tns le 260)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 220)
let win = (tns ge 255) * (tns le 260)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 315) * (tns le 319.8)
let rp = (vecmax(v(o2p) * win - 9 * (1 - win)) - vecmin(v(o2p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o2n) * win - 9 * (1 - win)) - vecmin(v(o2n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "2    int2  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f1k3
let err = abs(vd1 - fin)
let win = (tns ge 320) * (tns le 360)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 320)
let win = (tns ge 355) * (tns le 360)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 415) * (tns le 419.8)
let rp = (vecmax(v(o1p) * win - 9 * (1 - win)) - vecmin(v(o1p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o1n) * win - 9 * (1 - win)) - vecmin(v(o1n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "3    int1  $&fmv  $&st  $&rg  $&rp  $&rn"
let fin = {$slow}.f2k3
let err = abs(vd2 - fin)
let win = (tns ge 320) * (tns le 360)
let late = vecmax((err gt 1m) * win * tns)
let st = (late gt 0) * (late - 320)
let win = (tns ge 355) * (tns le 360)
let rg = vecmax(err * win) * 1e3
let win = (tns ge 415) * (tns le 419.8)
let rp = (vecmax(v(o2p) * win - 9 * (1 - win)) - vecmin(v(o2p) * win + 9 * (1 - win))) * 1e3
let rn = (vecmax(v(o2n) * win - 9 * (1 - win)) - vecmin(v(o2n) * win + 9 * (1 - win))) * 1e3
let fmv = fin * 1e3
echo "3    int2  $&fmv  $&st  $&rg  $&rp  $&rn"
meas tran i1 avg i(vdda1) from=120n to=220n
meas tran i2 avg i(vdda2) from=120n to=220n
print vtgn[0] vtgp[0] vocm[0]
let pw1 = -i1 * v(vdd)[0] * 1e6
let pw2 = -i2 * v(vdd)[0] * 1e6
echo "power_uw int1 $&pw1 int2 $&pw2"
rusage totcputime
.endc

* ---------------------------------------------------------------------------
* pass: settle_ns <= 35, ring_mv < 0.5, reset_p_mv and reset_n_mv < 0.5
* ---------------------------------------------------------------------------
.end
