* tolmer-iq swap deck: j rotation and DAC signs over four clocks
* ---------------------------------------------------------------------------
* swap.sp    rotation and DAC-sign check of both integrators
* ---------------------------------------------------------------------------
.include ../circuits/ringamp.spice
.include ../circuits/cint_sw.spice
.include ../circuits/cint_net.spice
.include ../circuits/refdac_sw.spice
.include ../circuits/refdac.spice
.include ../circuits/strongarm.spice
.include ../circuits/trimladder.spice
.include ../circuits/cint_drive.spice
.include ../circuits/cint2.spice

* ---------------------------------------------------------------------------
* Supply, references and trim
* ---------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
vrefp    refp_source 0 {vdd/2+0.2}
rrefp    refp_source vrefp 20
vrefn    refn_source 0 {vdd/2-0.2}
rrefn    refn_source vrefn 20
vtrim3   trim3 0 {1*vdd}
vtrim2   trim2 0 {1*vdd}
vtrim1   trim1 0 {1*vdd}
vtrim0   trim0 0 0
xtrim    trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd 0 trimladder

* ---------------------------------------------------------------------------
* Inputs through 500 ohm
* ---------------------------------------------------------------------------
* int1 takes -0.2 + 0.2j V around vcm, int2 0.3 + 0.3j V around vocm
vin1ip   s1ip 0 {vdd/2-0.1}
rin1ip   s1ip in1ip 500
vin1in   s1in 0 {vdd/2+0.1}
rin1in   s1in in1in 500
vin1qp   s1qp 0 {vdd/2+0.1}
rin1qp   s1qp in1qp 500
vin1qn   s1qn 0 {vdd/2-0.1}
rin1qn   s1qn in1qn 500
vin2ip   s2ip 0 {0.225*vdd+0.15}
rin2ip   s2ip in2ip 500
vin2in   s2in 0 {0.225*vdd-0.15}
rin2in   s2in in2in 500
vin2qp   s2qp 0 {0.225*vdd+0.15}
rin2qp   s2qp in2qp 500
vin2qn   s2qn 0 {0.225*vdd-0.15}
rin2qn   s2qn in2qn 500

* ---------------------------------------------------------------------------
* Bits per conversion: V = 1-j, -1+j, 1+j, -1-j
* ---------------------------------------------------------------------------
* they change 50 ns into a conversion, while the DAC plates are equalised
vsi      si_source  0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0 179.95n 0 180.05n {vdd} 279.95n {vdd} 280.05n 0)
vsib     sib_source 0 pwl(0 0 79.95n 0 80.05n {vdd} 179.95n {vdd} 180.05n 0 279.95n 0 280.05n {vdd})
vsq      sq_source  0 pwl(0 0 79.95n 0 80.05n {vdd} 279.95n {vdd} 280.05n 0)
vsqb     sqb_source 0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0 279.95n 0 280.05n {vdd})
rsi      si_source  si  1000
rsib     sib_source sib 1000
rsq      sq_source  sq  1000
rsqb     sqb_source sqb 1000
xbi      bi  si  vdd 0 sg13g2_buf_2
xbib     bib sib vdd 0 sg13g2_buf_2
xbq      bq  sq  vdd 0 sg13g2_buf_2
xbqb     bqb sqb vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* Built from the bench phase table by make build: conversion n starts at
* 30 + 100 n ns in swap state n, after a lead-in in reset.
.include build/phases/swap.spice

* ---------------------------------------------------------------------------
* Integrators, int2 loaded by its comparators
* ---------------------------------------------------------------------------
xint1 in1ip in1in in1qp in1qn o1ip o1in o1qp o1qn bi bib bq bqb b_hold1 b_st0 b_st1 b_st2 b_st3
+ b_phi_int b_samp_top b_samp_bot vrefp vrefn vtgn vtgp vocm vdd 0 cint1
xint2 in2ip in2in in2qp in2qn o2ip o2in o2qp o2qn bi bib bq bqb b_hold2 b_st0 b_st1 b_st2 b_st3
+ b_phi_int b_samp_top b_samp_bot vrefp vrefn vtgn vtgp vocm vdd 0 cint2
xci o2ip o2in b_cmp_clk li lib vdd 0 strongarm
xcq o2qp o2qn b_cmp_clk lq lqb vdd 0 strongarm

* wire loads as at the top level
xwvtgn   vtgn 0 cparasitic c=20f
xwvtgp   vtgp 0 cparasitic c=20f
xwvocm   vocm 0 cparasitic c=20f
xwbi     bi   0 cparasitic c=8f
xwbib    bib  0 cparasitic c=8f
xwbq     bq   0 cparasitic c=8f
xwbqb    bqb  0 cparasitic c=8f

* ---------------------------------------------------------------------------
* Known start: empty pairs, preset input plates, equalised DAC plates
* ---------------------------------------------------------------------------
* int1 plates hold -0.3 + 0.3j V and int2's (after its crossing) 0.1j V. The
* lines, written by make build, name int1's nodes as the netlist that the
* configuration gives does (xnet_apg in its extraction), and save one plate.
.include build/phases/swap_start.spice

* ---------------------------------------------------------------------------
* Outputs 35 ns into each conversion against the ideal loop
* ---------------------------------------------------------------------------
* expected differential outputs (V) of X1(n) and X2(n), n = 0 to 3:
*   n = 0:  X1 = -0.23333 +0.23333j   X2 = -0.20000 -0.15000j
*   n = 1:  X1 = -0.16667 -0.30000j   X2 = +0.20000 -0.15000j
*   n = 2:  X1 = +0.10000 -0.23333j   X2 = +0.20000 -0.15000j
*   n = 3:  X1 = +0.30000 +0.30000j   X2 = -0.20000 +0.25000j
.tran 0.2n 370n
.save v(o1ip) v(o1in) v(o1qp) v(o1qn) v(o2ip) v(o2in) v(o2qp) v(o2qn)
.option reltol=1e-4 klu
.control
run
let d1i = v(o1ip) - v(o1in)
let d1q = v(o1qp) - v(o1qn)
let d2i = v(o2ip) - v(o2in)
let d2q = v(o2qp) - v(o2qn)
let worst = 0
meas tran x1i0 find d1i at=65n
let worst = max(worst, abs(x1i0 - (-0.23333)))
meas tran x1q0 find d1q at=65n
let worst = max(worst, abs(x1q0 - (0.23333)))
meas tran x2i0 find d2i at=65n
let worst = max(worst, abs(x2i0 - (-0.20000)))
meas tran x2q0 find d2q at=65n
let worst = max(worst, abs(x2q0 - (-0.15000)))
meas tran x1i1 find d1i at=165n
let worst = max(worst, abs(x1i1 - (-0.16667)))
meas tran x1q1 find d1q at=165n
let worst = max(worst, abs(x1q1 - (-0.30000)))
meas tran x2i1 find d2i at=165n
let worst = max(worst, abs(x2i1 - (0.20000)))
meas tran x2q1 find d2q at=165n
let worst = max(worst, abs(x2q1 - (-0.15000)))
meas tran x1i2 find d1i at=265n
let worst = max(worst, abs(x1i2 - (0.10000)))
meas tran x1q2 find d1q at=265n
let worst = max(worst, abs(x1q2 - (-0.23333)))
meas tran x2i2 find d2i at=265n
let worst = max(worst, abs(x2i2 - (0.20000)))
meas tran x2q2 find d2q at=265n
let worst = max(worst, abs(x2q2 - (-0.15000)))
meas tran x1i3 find d1i at=365n
let worst = max(worst, abs(x1i3 - (0.30000)))
meas tran x1q3 find d1q at=365n
let worst = max(worst, abs(x1q3 - (0.30000)))
meas tran x2i3 find d2i at=365n
let worst = max(worst, abs(x2i3 - (-0.20000)))
meas tran x2q3 find d2q at=365n
let worst = max(worst, abs(x2q3 - (0.25000)))
let rotation_error_mv = worst * 1000
echo "rotation_error_mv = $&rotation_error_mv"
.endc
.end
