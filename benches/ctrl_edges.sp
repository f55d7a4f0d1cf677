controller co-simulation demo at tt
* ---------------------------------------------------------------------------
* ctrl_edges.sp        controller RTL in d_cosim driving kit buffers
* ---------------------------------------------------------------------------

* Run from build/ctrl, which holds ctrl_cosim.vvp and a .spiceinit that
* loads the PSP models.

* ---------------------------------------------------------------------------
* corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* Rising clk edges fall at 2.5 ns + k 5 ns. rst_n is released at 5 ns, so
* the first conversion starts on the edge at 17.5 ns. The comparator bits
* move 2 ns after each strobe (di 1 0 1, dq 0 1 1).
vdd    vdd    0  {vdd}
vclk   clk    0  pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vrst   rst_n  0  pwl(0 0 5n 0 5.05n {vdd})
vdi    di     0  pwl(0 0 64.5n 0 64.55n {vdd} 164.5n {vdd} 164.55n 0 264.5n 0 264.55n {vdd})
vdq    dq     0  pwl(0 0 164.5n 0 164.55n {vdd})

* ---------------------------------------------------------------------------
* controller
* ---------------------------------------------------------------------------
* A single threshold keeps the bridge from passing an unknown state, which
* Verilog would count as a second clock edge. The bridge and d_cosim
* delays default to 1 ns. d_cosim gets 10 ps because 1 ps warns of an
* impossible delay on the first step.
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=10p
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

aadc   [dq di rst_n clk] [dq_d di_d rst_n_d clk_d] adc_in
actrl  [dq_d di_d rst_n_d clk_d]
+      [dvalid_d dout_q_d dout_i_d state3_d state2_d state1_d state0_d cmp_clk_d
+       samp_bot_d samp_top_d phi_int_d hold2_d hold1_d]
+      ctrl_rtl
adac   [hold1_d hold2_d phi_int_d samp_top_d samp_bot_d
+       cmp_clk_d state0_d state1_d state2_d state3_d dout_i_d dout_q_d dvalid_d]
+      [hold1_a hold2_a phi_int_a samp_top_a samp_bot_a
+       cmp_clk_a state0_a state1_a state2_a state3_a dout_i_a dout_q_a dvalid_a]
+      dac_out

* ---------------------------------------------------------------------------
* kit buffers and wire loads
* ---------------------------------------------------------------------------
xbuf_hold1      hold1      hold1_a      vdd 0 sg13g2_buf_1
xbuf_hold2      hold2      hold2_a      vdd 0 sg13g2_buf_1
xbuf_phi_int    phi_int    phi_int_a    vdd 0 sg13g2_buf_1
xbuf_samp_top   samp_top   samp_top_a   vdd 0 sg13g2_buf_1
xbuf_samp_bot   samp_bot   samp_bot_a   vdd 0 sg13g2_buf_1
xbuf_cmp_clk    cmp_clk    cmp_clk_a    vdd 0 sg13g2_buf_1
xbuf_state0     state0     state0_a     vdd 0 sg13g2_buf_1
xbuf_state1     state1     state1_a     vdd 0 sg13g2_buf_1
xbuf_state2     state2     state2_a     vdd 0 sg13g2_buf_1
xbuf_state3     state3     state3_a     vdd 0 sg13g2_buf_1
xbuf_dout_i     dout_i     dout_i_a     vdd 0 sg13g2_buf_1
xbuf_dout_q     dout_q     dout_q_a     vdd 0 sg13g2_buf_1
xbuf_dvalid     dvalid     dvalid_a     vdd 0 sg13g2_buf_1

* 10 fF stands in for the route to each switch driver
xload_hold1     hold1      0  cparasitic c=10f
xload_hold2     hold2      0  cparasitic c=10f
xload_phi_int   phi_int    0  cparasitic c=10f
xload_samp_top  samp_top   0  cparasitic c=10f
xload_samp_bot  samp_bot   0  cparasitic c=10f
xload_cmp_clk   cmp_clk    0  cparasitic c=10f
xload_state0    state0     0  cparasitic c=10f
xload_state1    state1     0  cparasitic c=10f
xload_state2    state2     0  cparasitic c=10f
xload_state3    state3     0  cparasitic c=10f
xload_dout_i    dout_i     0  cparasitic c=10f
xload_dout_q    dout_q     0  cparasitic c=10f
xload_dvalid    dvalid     0  cparasitic c=10f

* ---------------------------------------------------------------------------
* run and edge listing
* ---------------------------------------------------------------------------
.tran 0.1n 320n

.control
run
let half = v(vdd)[0] / 2
foreach signal hold1 hold2 phi_int samp_top samp_bot cmp_clk state0 state1 state2 state3 dout_i dout_q dvalid
  set edges = ""
  let count = 1
  while count < 20
    * a failed measure leaves the old value, so preset it
    let t_edge = -1
    meas tran t_edge when v($signal)=$&half cross=$&count
    if t_edge < 0
      break
    end
    let t_ns = t_edge * 1e9
    set edges = "$edges $&t_ns"
    let count = count + 1
  end
  echo "edges_ns $signal:$edges"
end
quit
.endc

.end
