* cint1 as its extraction names it: flat, one device per drawn unit, wiring to vss
.subckt cint1 vip vin vqp vqn oip oin oqp oqn di dib dq dqb hold st0 st1 st2 st3 phi_int samp_top samp_bot
+ vrefp vrefn vtgn vtgp vocm vdd vss
X0 xnet_apg xnet_apo cap_cmim l=5.72u w=5.72u
X1 gip phi xnet_tip vss sg13_lv_nmos w=2u l=0.13u
Cw0 xnet_tip vss 1e-15
Cw1 xnet_bip vss 1e-15
Cw2 xdac_tip vss 1e-15
Cw3 xdac_bip vss 1e-15
Cw4 xnet_tin vss 1e-15
Cw5 xnet_bin vss 1e-15
Cw6 xdac_tin vss 1e-15
Cw7 xdac_bin vss 1e-15
Cw8 xnet_tqp vss 1e-15
Cw9 xnet_bqp vss 1e-15
Cw10 xdac_tqp vss 1e-15
Cw11 xdac_bqp vss 1e-15
Cw12 xnet_tqn vss 1e-15
Cw13 xnet_bqn vss 1e-15
Cw14 xdac_tqn vss 1e-15
Cw15 xdac_bqn vss 1e-15
Cw16 xnet_apg vss 1e-15
Cw17 xnet_apo vss 1e-15
Cw18 xnet_ang vss 1e-15
Cw19 xnet_ano vss 1e-15
Cw20 xnet_bpg vss 1e-15
Cw21 xnet_bpo vss 1e-15
Cw22 xnet_bng vss 1e-15
Cw23 xnet_bno vss 1e-15
Cw24 xdac_xsw_mp1i vss 1e-15
Cw25 xdac_xsw_mp1q vss 1e-15
Cw26 xdac_xsw_mp2i vss 1e-15
Cw27 xdac_xsw_mp2q vss 1e-15
Cw28 xdac_xsw_mn1i vss 1e-15
Cw29 xdac_xsw_mn1q vss 1e-15
Cw30 xdac_xsw_mn2i vss 1e-15
Cw31 xdac_xsw_mn2q vss 1e-15
Cw32 xampi_xhp_g vss 1e-15
Cw33 xampi_xhn_g vss 1e-15
Cw34 xampq_xhp_g vss 1e-15
Cw35 xampq_xhn_g vss 1e-15
Cg0 gin vss 1e-15
Cg1 gqp vss 1e-15
Cg2 gqn vss 1e-15
.ends cint1
