* tolmer-iq swap deck: j rotation and DAC signs over four clocks
* ---------------------------------------------------------------------------
* swap.sp    rotation and DAC-sign check of both integrators
* ---------------------------------------------------------------------------
.include ../circuits/ringamp.spice
.include ../circuits/cint_net.spice
.include ../circuits/refdac.spice
.include ../circuits/strongarm.spice
.include ../circuits/trimladder.spice
.include ../circuits/cint_drive.spice
.include ../circuits/cint1.spice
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
vtrim2   trim2 0 0
vtrim1   trim1 0 0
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
* they change 50 ns into a conversion, well clear of phi
vsi      si  0 pwl(0 {1*vdd} 82.5n {1*vdd} 82.55n {0*vdd} 182.5n {0*vdd} 182.55n {1*vdd} 282.5n {1*vdd} 282.55n {0*vdd})
vsib     sib 0 pwl(0 {0*vdd} 82.5n {0*vdd} 82.55n {1*vdd} 182.5n {1*vdd} 182.55n {0*vdd} 282.5n {0*vdd} 282.55n {1*vdd})
vsq      sq  0 pwl(0 {0*vdd} 82.5n {0*vdd} 82.55n {1*vdd} 182.5n {1*vdd} 182.55n {1*vdd} 282.5n {1*vdd} 282.55n {0*vdd})
vsqb     sqb 0 pwl(0 {1*vdd} 82.5n {1*vdd} 82.55n {0*vdd} 182.5n {0*vdd} 182.55n {0*vdd} 282.5n {0*vdd} 282.55n {1*vdd})
xbi      bi  si  vdd 0 sg13g2_buf_2
xbib     bib sib vdd 0 sg13g2_buf_2
xbq      bq  sq  vdd 0 sg13g2_buf_2
xbqb     bqb sqb vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
vclk     clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk     clk_source clk 50
vrstn    rstn_source 0 pwl(0 0 20n 0 20.05n {vdd})
rrstn    rstn_source rst_n 50
vlow     low 0 0
abridgein [low low rst_n clk] [d_dq d_di d_rstn d_clk] controller_in
.model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acontroller [d_dq d_di d_rstn d_clk] [d_dvalid d_dout_q d_dout_i d_st3 d_st2 d_st1 d_st0 d_cmp_clk
+ d_samp2_bot d_samp2_top d_samp1_bot d_samp1_top d_phi_int d_hold2 d_hold1] controller_rtl
.model controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_cosim.vvp"] delay=10p
abridgeout [d_st3 d_st2 d_st1 d_st0 d_cmp_clk d_samp2_bot d_samp2_top d_samp1_bot d_samp1_top d_phi_int d_hold2 d_hold1]
+ [c_st3 c_st2 c_st1 c_st0 c_cmp_clk c_samp2_bot c_samp2_top c_samp1_bot c_samp1_top c_phi_int c_hold2 c_hold1] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xbhold1   b_hold1     c_hold1     vdd 0 sg13g2_buf_1
xbhold2   b_hold2     c_hold2     vdd 0 sg13g2_buf_1
xbst0     b_st0       c_st0       vdd 0 sg13g2_buf_2
xbst1     b_st1       c_st1       vdd 0 sg13g2_buf_2
xbst2     b_st2       c_st2       vdd 0 sg13g2_buf_2
xbst3     b_st3       c_st3       vdd 0 sg13g2_buf_2
xbphi     b_phi_int   c_phi_int   vdd 0 sg13g2_buf_2
xbs1t     b_samp1_top c_samp1_top vdd 0 sg13g2_buf_1
xbs1b     b_samp1_bot c_samp1_bot vdd 0 sg13g2_buf_1
xbs2t     b_samp2_top c_samp2_top vdd 0 sg13g2_buf_1
xbs2b     b_samp2_bot c_samp2_bot vdd 0 sg13g2_buf_1
xbclk     b_cmp_clk   c_cmp_clk   vdd 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Integrators, int2 loaded by its comparators
* ---------------------------------------------------------------------------
xint1 in1ip in1in in1qp in1qn o1ip o1in o1qp o1qn bi bib bq bqb b_hold1 b_st0 b_st1 b_st2 b_st3
+ b_phi_int b_samp1_top b_samp1_bot vrefp vrefn vtgn vtgp vocm vdd 0 cint1
xint2 in2ip in2in in2qp in2qn o2ip o2in o2qp o2qn bi bib bq bqb b_hold2 b_st0 b_st1 b_st2 b_st3
+ b_phi_int b_samp2_top b_samp2_bot vrefp vrefn vtgn vtgp vocm vdd 0 cint2
xci o2ip o2in b_cmp_clk li lib vdd 0 strongarm
xcq o2qp o2qn b_cmp_clk lq lqb vdd 0 strongarm

* ---------------------------------------------------------------------------
* Known start: empty pairs, preset input plates, equalised DAC plates
* ---------------------------------------------------------------------------
* int1 plates hold -0.3 + 0.3j V and int2's (after its crossing) 0.1j V
.ic v(xint1.xnet.apg)={0.225*vdd} v(xint1.xnet.ang)={0.225*vdd} v(xint1.xnet.bpg)={0.225*vdd} v(xint1.xnet.bng)={0.225*vdd}
+ v(xint1.xnet.apo)={0.225*vdd} v(xint1.xnet.ano)={0.225*vdd} v(xint1.xnet.bpo)={0.225*vdd} v(xint1.xnet.bno)={0.225*vdd}
+ v(xint1.xnet.tip)={0.225*vdd} v(xint1.xdac.tip)={0.225*vdd} v(xint1.xnet.tin)={0.225*vdd} v(xint1.xdac.tin)={0.225*vdd} v(xint1.xnet.tqp)={0.225*vdd} v(xint1.xdac.tqp)={0.225*vdd} v(xint1.xnet.tqn)={0.225*vdd} v(xint1.xdac.tqn)={0.225*vdd}
+ v(xint1.xdac.bip)={vdd/2} v(xint1.xdac.bin)={vdd/2} v(xint1.xdac.bqp)={vdd/2} v(xint1.xdac.bqn)={vdd/2}
+ v(xint2.xnet.apg)={0.225*vdd} v(xint2.xnet.ang)={0.225*vdd} v(xint2.xnet.bpg)={0.225*vdd} v(xint2.xnet.bng)={0.225*vdd}
+ v(xint2.xnet.apo)={0.225*vdd} v(xint2.xnet.ano)={0.225*vdd} v(xint2.xnet.bpo)={0.225*vdd} v(xint2.xnet.bno)={0.225*vdd}
+ v(xint2.xnet.tip)={0.225*vdd} v(xint2.xdac.tip)={0.225*vdd} v(xint2.xnet.tin)={0.225*vdd} v(xint2.xdac.tin)={0.225*vdd} v(xint2.xnet.tqp)={0.225*vdd} v(xint2.xdac.tqp)={0.225*vdd} v(xint2.xnet.tqn)={0.225*vdd} v(xint2.xdac.tqn)={0.225*vdd}
+ v(xint2.xdac.bip)={vdd/2} v(xint2.xdac.bin)={vdd/2} v(xint2.xdac.bqp)={vdd/2} v(xint2.xdac.bqn)={vdd/2}
+ v(xint1.xnet.bip)={vdd/2-0.15} v(xint1.xnet.bin)={vdd/2+0.15} v(xint1.xnet.bqp)={vdd/2+0.15} v(xint1.xnet.bqn)={vdd/2-0.15}
+ v(xint2.xnet.bip)={0.225*vdd} v(xint2.xnet.bin)={0.225*vdd} v(xint2.xnet.bqp)={0.225*vdd+0.05} v(xint2.xnet.bqn)={0.225*vdd-0.05}

* ---------------------------------------------------------------------------
* Outputs 35 ns into each conversion against the ideal loop
* ---------------------------------------------------------------------------
* expected differential outputs (V) of X1(n) and X2(n), n = 0 to 3:
*   n = 0:  X1 = -0.23333 +0.23333j   X2 = -0.20000 -0.15000j
*   n = 1:  X1 = -0.16667 -0.30000j   X2 = +0.20000 -0.15000j
*   n = 2:  X1 = +0.10000 -0.23333j   X2 = +0.20000 -0.15000j
*   n = 3:  X1 = +0.30000 +0.30000j   X2 = -0.20000 +0.25000j
.tran 0.2n 400n
.option reltol=1e-4
.control
run
let d1i = v(o1ip) - v(o1in)
let d1q = v(o1qp) - v(o1qn)
let d2i = v(o2ip) - v(o2in)
let d2q = v(o2qp) - v(o2qn)
let worst = 0
meas tran x1i0 find d1i at=67.5n
let worst = max(worst, abs(x1i0 - (-0.23333)))
meas tran x1q0 find d1q at=67.5n
let worst = max(worst, abs(x1q0 - (0.23333)))
meas tran x2i0 find d2i at=67.5n
let worst = max(worst, abs(x2i0 - (-0.20000)))
meas tran x2q0 find d2q at=67.5n
let worst = max(worst, abs(x2q0 - (-0.15000)))
meas tran x1i1 find d1i at=167.5n
let worst = max(worst, abs(x1i1 - (-0.16667)))
meas tran x1q1 find d1q at=167.5n
let worst = max(worst, abs(x1q1 - (-0.30000)))
meas tran x2i1 find d2i at=167.5n
let worst = max(worst, abs(x2i1 - (0.20000)))
meas tran x2q1 find d2q at=167.5n
let worst = max(worst, abs(x2q1 - (-0.15000)))
meas tran x1i2 find d1i at=267.5n
let worst = max(worst, abs(x1i2 - (0.10000)))
meas tran x1q2 find d1q at=267.5n
let worst = max(worst, abs(x1q2 - (-0.23333)))
meas tran x2i2 find d2i at=267.5n
let worst = max(worst, abs(x2i2 - (0.20000)))
meas tran x2q2 find d2q at=267.5n
let worst = max(worst, abs(x2q2 - (-0.15000)))
meas tran x1i3 find d1i at=367.5n
let worst = max(worst, abs(x1i3 - (0.30000)))
meas tran x1q3 find d1q at=367.5n
let worst = max(worst, abs(x1q3 - (0.30000)))
meas tran x2i3 find d2i at=367.5n
let worst = max(worst, abs(x2i3 - (-0.20000)))
meas tran x2q3 find d2q at=367.5n
let worst = max(worst, abs(x2q3 - (0.25000)))
let rotation_error_mv = worst * 1000
echo "rotation_error_mv = $&rotation_error_mv"
.endc
.end
