* ---------------------------------------------------------------------------
* qbpdsm.spice    analog top of the quadrature bandpass modulator
* ---------------------------------------------------------------------------
.subckt qbpdsm vinip vinin vinqp vinqn vrefp vrefn trim3 trim2 trim1 trim0
+ hold1 hold2 st0 st1 st2 st3 phi_int samp_top samp_bot
+ cmp_clk di dq vdd vss

* ---------------------------------------------------------------------------
* Controller inputs, through kit buffers
* ---------------------------------------------------------------------------
xbhold1   h1     hold1      vdd vss sg13g2_buf_1
xbhold2   h2     hold2      vdd vss sg13g2_buf_1
xbst0     s0     st0        vdd vss sg13g2_buf_2
xbst1     s1     st1        vdd vss sg13g2_buf_2
xbst2     s2     st2        vdd vss sg13g2_buf_2
xbst3     s3     st3        vdd vss sg13g2_buf_2
xbphi     p      phi_int    vdd vss sg13g2_buf_2
xbst      sto    samp_top   vdd vss sg13g2_buf_2
xbsb      sbo    samp_bot   vdd vss sg13g2_buf_2
xbclk     clk    cmp_clk    vdd vss sg13g2_buf_4

* ---------------------------------------------------------------------------
* Integrators
* ---------------------------------------------------------------------------
xint1   vinip vinin vinqp vinqn o1ip o1in o1qp o1qn di bib dq bqb
+       h1 s0 s1 s2 s3 p sto sbo vrefp vrefn vtgn vtgp vocm vdd vss cint1
xint2   o1ip o1in o1qp o1qn o2ip o2in o2qp o2qn di bib dq bqb
+       h2 s0 s1 s2 s3 p sto sbo vrefp vrefn vtgn vtgp vocm vdd vss cint2

* ---------------------------------------------------------------------------
* Quantizer and bit lines
* ---------------------------------------------------------------------------
* Each bit line is driven by an inverter from the opposite latch output, so
* both latch outputs carry the same load. The true lines are also the
* controller's inputs di and dq.
xcmpi     o2ip o2in clk li lib vdd vss strongarm
xcmpq     o2qp o2qn clk lq lqb vdd vss strongarm
xbi       di     lib        vdd vss sg13g2_inv_2
xbib      bib    li         vdd vss sg13g2_inv_2
xbq       dq     lqb        vdd vss sg13g2_inv_2
xbqb      bqb    lq         vdd vss sg13g2_inv_2

* ---------------------------------------------------------------------------
* Dead-zone trim and output common-mode reference
* ---------------------------------------------------------------------------
xtrim     trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd vss trimladder

* ---------------------------------------------------------------------------
* Wire loads of the long runs
* ---------------------------------------------------------------------------
xwvtgn    vtgn   vss  cparasitic c=20f
xwvtgp    vtgp   vss  cparasitic c=20f
xwvocm    vocm   vss  cparasitic c=20f
xwbi      di     vss  cparasitic c=8f
xwbib     bib    vss  cparasitic c=8f
xwbq      dq     vss  cparasitic c=8f
xwbqb     bqb    vss  cparasitic c=8f
.ends qbpdsm
