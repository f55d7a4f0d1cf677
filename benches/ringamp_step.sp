* tolmer-iq ring amplifier step deck
* ---------------------------------------------------------------------------
* ringamp_step.sp    int1 and int2 steps, ringing, reset and power
* ---------------------------------------------------------------------------
* Run as "ngspice -b ringamp_step.sp HEADER" from a run folder whose
* .spiceinit loads the PSP models and adds the project root to sourcepath,
* with HEADER a corner header that sets the models, .temp and vdd. The
* header comes second so that the first line stays the title. tcode is the
* trim code under test.

.include circuits/ringamp.spice
.include circuits/cint_net.spice
.include circuits/refdac.spice
.include circuits/cint_drive.spice
.include circuits/cint1.spice
.include circuits/cint2.spice
.include circuits/strongarm.spice
.include circuits/trimladder.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option reltol=1e-4
.param s=1 tcode=14

* ---------------------------------------------------------------------------
* Supplies, references and trim
* ---------------------------------------------------------------------------
* The integrators have a supply of their own, so that the power of the four
* ring amplifiers and their drivers can be read apart from the bench.
vdd      vdd        0 {vdd}
vddint   vddint     0 {vdd}
vrefp    s_refp     0 {vdd/2+0.2}
rrefp    s_refp     vrefp 20
vrefn    s_refn     0 {vdd/2-0.2}
rrefn    s_refn     vrefn 20
vtrim3   s_trim3    0 {(floor(tcode/8)-2*floor(tcode/16))*vdd}
vtrim2   s_trim2    0 {(floor(tcode/4)-2*floor(tcode/8))*vdd}
vtrim1   s_trim1    0 {(floor(tcode/2)-2*floor(tcode/4))*vdd}
vtrim0   s_trim0    0 {(tcode-2*floor(tcode/2))*vdd}
rtrim3   s_trim3    trim3 1k
rtrim2   s_trim2    trim2 1k
rtrim1   s_trim1    trim1 1k
rtrim0   s_trim0    trim0 1k
xtrim    trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd 0 trimladder
xwvtgn   vtgn       0 cparasitic c=20f
xwvtgp   vtgp       0 cparasitic c=20f
xwvocm   vocm       0 cparasitic c=20f

* ---------------------------------------------------------------------------
* Controller phases, 50 ps edges, through the top level's kit buffers
* ---------------------------------------------------------------------------
* Slots of the controller: hold1 0 to 65 ns, hold2 0 to 55, phi_int 0 to 40,
* samp_top 45 to 55, samp_bot 45 to 60, cmp_clk 45 to 55, and the swap
* state advancing at 75. A 20 ns reset leads in. s stretches every phase.
vhold1   s_hold1    0 pwl(0 0 {20*s*1n} 0 {20*s*1n+50p} {vdd} {85*s*1n} {vdd} {85*s*1n+50p} 0 {120*s*1n} 0 {120*s*1n+50p} {vdd} {185*s*1n} {vdd} {185*s*1n+50p} 0 {220*s*1n} 0 {220*s*1n+50p} {vdd} {285*s*1n} {vdd} {285*s*1n+50p} 0 {320*s*1n} 0 {320*s*1n+50p} {vdd} {385*s*1n} {vdd} {385*s*1n+50p} 0)
vhold2   s_hold2    0 pwl(0 0 {20*s*1n} 0 {20*s*1n+50p} {vdd} {75*s*1n} {vdd} {75*s*1n+50p} 0 {120*s*1n} 0 {120*s*1n+50p} {vdd} {175*s*1n} {vdd} {175*s*1n+50p} 0 {220*s*1n} 0 {220*s*1n+50p} {vdd} {275*s*1n} {vdd} {275*s*1n+50p} 0 {320*s*1n} 0 {320*s*1n+50p} {vdd} {375*s*1n} {vdd} {375*s*1n+50p} 0)
vphi     s_phi_int  0 pwl(0 0 {20*s*1n} 0 {20*s*1n+50p} {vdd} {60*s*1n} {vdd} {60*s*1n+50p} 0 {120*s*1n} 0 {120*s*1n+50p} {vdd} {160*s*1n} {vdd} {160*s*1n+50p} 0 {220*s*1n} 0 {220*s*1n+50p} {vdd} {260*s*1n} {vdd} {260*s*1n+50p} 0 {320*s*1n} 0 {320*s*1n+50p} {vdd} {360*s*1n} {vdd} {360*s*1n+50p} 0)
vstop    s_samp_top 0 pwl(0 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {75*s*1n} {vdd} {75*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {175*s*1n} {vdd} {175*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {275*s*1n} {vdd} {275*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {375*s*1n} {vdd} {375*s*1n+50p} 0)
vsbot    s_samp_bot 0 pwl(0 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {80*s*1n} {vdd} {80*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {180*s*1n} {vdd} {180*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {280*s*1n} {vdd} {280*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {380*s*1n} {vdd} {380*s*1n+50p} 0)
vcmp     s_cmp_clk  0 pwl(0 0 {65*s*1n} 0 {65*s*1n+50p} {vdd} {75*s*1n} {vdd} {75*s*1n+50p} 0 {165*s*1n} 0 {165*s*1n+50p} {vdd} {175*s*1n} {vdd} {175*s*1n+50p} 0 {265*s*1n} 0 {265*s*1n+50p} {vdd} {275*s*1n} {vdd} {275*s*1n+50p} 0 {365*s*1n} 0 {365*s*1n+50p} {vdd} {375*s*1n} {vdd} {375*s*1n+50p} 0)
vst0     s_st0      0 pwl(0 {vdd} {95*s*1n} {vdd} {95*s*1n+50p} 0 {395*s*1n} 0 {395*s*1n+50p} {vdd})
vst1     s_st1      0 pwl(0 0 {95*s*1n} 0 {95*s*1n+50p} {vdd} {195*s*1n} {vdd} {195*s*1n+50p} 0)
vst2     s_st2      0 pwl(0 0 {195*s*1n} 0 {195*s*1n+50p} {vdd} {295*s*1n} {vdd} {295*s*1n+50p} 0)
vst3     s_st3      0 pwl(0 0 {295*s*1n} 0 {295*s*1n+50p} {vdd} {395*s*1n} {vdd} {395*s*1n+50p} 0)

xbhold1  hold1      s_hold1    vdd 0 sg13g2_buf_1
xbhold2  hold2      s_hold2    vdd 0 sg13g2_buf_1
xbphi    phi_int    s_phi_int  vdd 0 sg13g2_buf_2
xbstop   samp_top   s_samp_top vdd 0 sg13g2_buf_2
xbsbot   samp_bot   s_samp_bot vdd 0 sg13g2_buf_2
xbcmp    cmp_clk    s_cmp_clk  vdd 0 sg13g2_buf_4
xbst0    st0        s_st0      vdd 0 sg13g2_buf_2
xbst1    st1        s_st1      vdd 0 sg13g2_buf_2
xbst2    st2        s_st2      vdd 0 sg13g2_buf_2
xbst3    st3        s_st3      vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Bits, through the top level's bit buffers
* ---------------------------------------------------------------------------
* V = -1-j, -1+j, 1-j, 1-j in conversions 0 to 3. They change at 46 ns, as
* the latch does after the 45 ns strobe.
vdi      s_di       0 pwl(0 0 {166*s*1n} 0 {166*s*1n+50p} {vdd})
vdib     s_dib      0 pwl(0 {vdd} {166*s*1n} {vdd} {166*s*1n+50p} 0)
vdq      s_dq       0 pwl(0 0 {66*s*1n} 0 {66*s*1n+50p} {vdd} {166*s*1n} {vdd} {166*s*1n+50p} 0)
vdqb     s_dqb      0 pwl(0 {vdd} {66*s*1n} {vdd} {66*s*1n+50p} 0 {166*s*1n} 0 {166*s*1n+50p} {vdd})

xbi      bi         s_di       vdd 0 sg13g2_buf_2
xbib     bib        s_dib      vdd 0 sg13g2_buf_2
xbq      bq         s_dq       vdd 0 sg13g2_buf_2
xbqb     bqb        s_dqb      vdd 0 sg13g2_buf_2
xwbi     bi         0 cparasitic c=8f
xwbib    bib        0 cparasitic c=8f
xwbq     bq         0 cparasitic c=8f
xwbqb    bqb        0 cparasitic c=8f

* ---------------------------------------------------------------------------
* int1 inputs around vcm through 500 ohm
* ---------------------------------------------------------------------------
* U = 0.38-0.20j, 0.10+0.20j and -0.38-0.70j V, sampled in conversions 0 to
* 2. With the bits above, X1 = 0.30+0.36j, -0.10+0.10j, -0.20+0.10j and
* -0.36-0.30j V, and X2 = -0.30+0.15j, -0.10-0.28j, 0.13-0.35j and
* 0.25-0.12j V, so the steps span 100 to 360 mV in both directions.
vinip    s_inip   0 pwl(0 {vdd/2+0.19} {100*s*1n} {vdd/2+0.19} {100*s*1n+100p} {vdd/2+0.05} {200*s*1n} {vdd/2+0.05} {200*s*1n+100p} {vdd/2-0.19} {300*s*1n} {vdd/2-0.19} {300*s*1n+100p} {vdd/2-0.19})
rinip    s_inip   inip 500
vinin    s_inin   0 pwl(0 {vdd/2-0.19} {100*s*1n} {vdd/2-0.19} {100*s*1n+100p} {vdd/2-0.05} {200*s*1n} {vdd/2-0.05} {200*s*1n+100p} {vdd/2+0.19} {300*s*1n} {vdd/2+0.19} {300*s*1n+100p} {vdd/2+0.19})
rinin    s_inin   inin 500
vinqp    s_inqp   0 pwl(0 {vdd/2-0.1} {100*s*1n} {vdd/2-0.1} {100*s*1n+100p} {vdd/2+0.1} {200*s*1n} {vdd/2+0.1} {200*s*1n+100p} {vdd/2-0.35} {300*s*1n} {vdd/2-0.35} {300*s*1n+100p} {vdd/2-0.35})
rinqp    s_inqp   inqp 500
vinqn    s_inqn   0 pwl(0 {vdd/2+0.1} {100*s*1n} {vdd/2+0.1} {100*s*1n+100p} {vdd/2-0.1} {200*s*1n} {vdd/2-0.1} {200*s*1n+100p} {vdd/2+0.35} {300*s*1n} {vdd/2+0.35} {300*s*1n+100p} {vdd/2+0.35})
rinqn    s_inqn   inqn 500

* ---------------------------------------------------------------------------
* Integrators, int2 on int1's outputs, comparators on int2
* ---------------------------------------------------------------------------
xint1    inip inin inqp inqn o1ip o1in o1qp o1qn bi bib bq bqb
+        hold1 st0 st1 st2 st3 phi_int samp_top samp_bot vrefp vrefn vtgn vtgp vocm vddint 0 cint1
xint2    o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn bi bib bq bqb
+        hold2 st0 st1 st2 st3 phi_int samp_top samp_bot vrefp vrefn vtgn vtgp vocm vddint 0 cint2
xcmpi    o2ip o2in cmp_clk li lib vdd 0 strongarm
xcmpq    o2qp o2qn cmp_clk lq lqb vdd 0 strongarm

* ---------------------------------------------------------------------------
* State at time zero
* ---------------------------------------------------------------------------
* Pairs empty, top plates at vocm, DAC plates equalised at vcm, the input
* plates holding the first samples, and both latches set, so the run does
* not hang on the failed operating point.
.ic v(xint1.xnet.apg)={0.225*vdd} v(xint1.xnet.apo)={0.225*vdd} v(xint1.xnet.ang)={0.225*vdd} v(xint1.xnet.ano)={0.225*vdd}
.ic v(xint1.xnet.bpg)={0.225*vdd} v(xint1.xnet.bpo)={0.225*vdd} v(xint1.xnet.bng)={0.225*vdd} v(xint1.xnet.bno)={0.225*vdd}
.ic v(xint2.xnet.apg)={0.225*vdd} v(xint2.xnet.apo)={0.225*vdd} v(xint2.xnet.ang)={0.225*vdd} v(xint2.xnet.ano)={0.225*vdd}
.ic v(xint2.xnet.bpg)={0.225*vdd} v(xint2.xnet.bpo)={0.225*vdd} v(xint2.xnet.bng)={0.225*vdd} v(xint2.xnet.bno)={0.225*vdd}
.ic v(xint1.xnet.tip)={0.225*vdd} v(xint1.xnet.tin)={0.225*vdd} v(xint1.xnet.tqp)={0.225*vdd} v(xint1.xnet.tqn)={0.225*vdd}
.ic v(xint2.xnet.tip)={0.225*vdd} v(xint2.xnet.tin)={0.225*vdd} v(xint2.xnet.tqp)={0.225*vdd} v(xint2.xnet.tqn)={0.225*vdd}
.ic v(xint1.xdac.tip)={0.225*vdd} v(xint1.xdac.tin)={0.225*vdd} v(xint1.xdac.tqp)={0.225*vdd} v(xint1.xdac.tqn)={0.225*vdd}
.ic v(xint2.xdac.tip)={0.225*vdd} v(xint2.xdac.tin)={0.225*vdd} v(xint2.xdac.tqp)={0.225*vdd} v(xint2.xdac.tqn)={0.225*vdd}
.ic v(xint1.xdac.bip)={vdd/2} v(xint1.xdac.bin)={vdd/2} v(xint1.xdac.bqp)={vdd/2} v(xint1.xdac.bqn)={vdd/2}
.ic v(xint2.xdac.bip)={vdd/2} v(xint2.xdac.bin)={vdd/2} v(xint2.xdac.bqp)={vdd/2} v(xint2.xdac.bqn)={vdd/2}
.ic v(xint1.xnet.bip)={vdd/2+0.25} v(xint2.xnet.bip)={0.225*vdd-0.1}
.ic v(xint1.xnet.bin)={vdd/2-0.25} v(xint2.xnet.bin)={0.225*vdd+0.1}
.ic v(xint1.xnet.bqp)={vdd/2+0.34} v(xint2.xnet.bqp)={0.225*vdd-0.05}
.ic v(xint1.xnet.bqn)={vdd/2-0.34} v(xint2.xnet.bqn)={0.225*vdd+0.05}
.ic v(li)={vdd} v(lib)=0 v(lq)={vdd} v(lqb)=0
.ic v(xcmpi.lp)=0 v(xcmpi.ln)=0 v(xcmpq.lp)=0 v(xcmpq.ln)=0

.control
save o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn vocm vtgn vtgp vddint#branch

* companion run
* Every phase is four times longer, and the value 1 ns before the end of
* its integration is the final value of each step.
alterparam s=4
reset
tran 0.4n 1440n 0 0.8n
set slow = $curplot
let d1i = o1ip - o1in
let d1q = o1qp - o1qn
let d2i = o2ip - o2in
let d2q = o2qp - o2qn
foreach k 0 1 2 3
  let tf = (4*(20 + 100*$k) + 159)*1n
  foreach p 1i 1q 2i 2q
    meas tran ff find d$p at=$&tf
    let fin{$p}_$k = ff
  end
end

* normal run
alterparam s=1
reset
tran 0.1n 421n 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn vocm
let d1i = o1ip - o1in
let d1q = o1qp - o1qn
let d2i = o2ip - o2in
let d2q = o2qp - o2qn

* figures per conversion and path
* settle_ns: last time outside 1 mV of final; ring_mv: largest error in 35
* to 40 ns; reset_pp_mv: larger single-output movement in the last 5 ns of
* reset; start_mv: largest output offset from vocm as integration starts;
* cm35_mv: output common mode against vocm at 35 ns; lo35_v, hi35_v: the
* outputs at 35 ns; min_v, max_v: their extremes over the integration.
echo
echo "conv path final_mv settle_ns ring_mv reset_pp_mv start_mv cm35_mv lo35_v hi35_v min_v max_v"
foreach k 0 1 2 3
  let t0 = (20 + 100*$k)*1n
  let win = (time ge t0) * (time le t0 + 40n)
  let win5 = (time ge t0 + 35n) * (time le t0 + 40n)
  let winr = (time ge t0 + 95n) * (time le t0 + 100n)
  foreach p 1i 1q 2i 2q
    let fin = {$slow}.fin{$p}_$k
    let err = abs(d$p - fin)
    let late = vecmax((err gt 1m) * win * time)
    let st = (late gt 0) * (late - t0) * 1e9
    let rg = vecmax(err * win5) * 1e3
    let op = o{$p}p
    let on = o{$p}n
    let rp = vecmax(op * winr - 9 * (1 - winr)) - vecmin(op * winr + 9 * (1 - winr))
    let rn = vecmax(on * winr - 9 * (1 - winr)) - vecmin(on * winr + 9 * (1 - winr))
    let rr = ((rp gt rn) * rp + (rp le rn) * rn) * 1e3
    meas tran sp find op at=$&t0
    meas tran sn find on at=$&t0
    meas tran sv find vocm at=$&t0
    let s1 = abs(sp - sv)
    let s2 = abs(sn - sv)
    let sm = ((s1 gt s2) * s1 + (s1 le s2) * s2) * 1e3
    let t35 = t0 + 35n
    meas tran cp find op at=$&t35
    meas tran cn find on at=$&t35
    meas tran cv find vocm at=$&t35
    let cm = ((cp + cn) / 2 - cv) * 1e3
    let lo = (cp lt cn) * cp + (cp ge cn) * cn
    let hi = (cp lt cn) * cn + (cp ge cn) * cp
    let mn = vecmin(op * win + 9 * (1 - win))
    let mn2 = vecmin(on * win + 9 * (1 - win))
    let mn = (mn lt mn2) * mn + (mn ge mn2) * mn2
    let mx = vecmax(op * win - 9 * (1 - win))
    let mx2 = vecmax(on * win - 9 * (1 - win))
    let mx = (mx gt mx2) * mx + (mx le mx2) * mx2
    let fmv = fin * 1e3
    echo "$k    $p   $&fmv  $&st  $&rg  $&rr  $&sm  $&cm  $&lo  $&hi  $&mn  $&mx"
  end
end

* power of int1 and int2 over two conversions
echo
meas tran iint avg vddint#branch from=120n to=320n
meas tran vsup find v(vddint) at=200n
let pint = -iint * vsup * 1e6
echo "power_uw int1+int2 $&pint"
print vtgn[0] vtgp[0] vocm[0]
rusage totcputime
.endc

* ---------------------------------------------------------------------------
* pass: settle_ns <= 35, ring_mv < 0.5, reset_pp_mv < 0.5, |cm35_mv| <= 20,
* and lo35_v, hi35_v inside the pair switches' range
* ---------------------------------------------------------------------------
.end
