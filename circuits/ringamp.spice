* ---------------------------------------------------------------------------
* ringamp.spice    pseudo-differential ring amplifier with SC CMFB
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: input capacitor, three inverters, reset switches
* ---------------------------------------------------------------------------
* The output is inverting. Reset auto-zeroes stage 1 alone (g tied to o1),
* holds the output on vocm and cuts the output stage at vps and vns, so the
* three inverters never form a loop without the integrating capacitor.
.subckt ringamp_half inp out cmx vtgn vtgp vocm vps vns rst rstb vdd vss

* input and common-mode feedback capacitors
xcc       inp   g     cap_cmim      w=8.2u  l=8.2u   $ 100 fF, over 10x the gate load
xcf       cmx   g     cap_cmim      w=3.65u l=3.65u  $ 20 fF, more makes the CM loop ring in hold

* stage 1, diode-loaded
xn1       o1    g     vss   vss  sg13_lv_nmos  w=0.5u  l=0.18u  $ same L as stage 2, so the trip points match
xp1       o1    g     vdd   vdd  sg13_lv_pmos  w=1u    l=0.18u  $ 3 uA at ss -20 C, 14 uA at tt
xdn       o1    o1    vss   vss  sg13_lv_nmos  w=0.15u l=0.5u   $ gain near 3, o1 pole near 70 MHz at ss -20 C
xdp       o1    o1    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.5u   $ pairs with xdn

* stage 2, drains split by the dead-zone gate
xn2       dn    o1    vss   vss  sg13_lv_nmos  w=1.2u  l=0.18u  $ wider than 2:1 sets its balance on stage 1's trip point
xp2       dp    o1    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.18u  $ 4 uA at ss -20 C, 20 uA at tt
xtn       dp    vtgn  dn    vss  sg13_lv_nmos  w=0.15u l=0.33u  $ I*R sets the dead zone, L for equal corner spread
xtp       dn    vtgp  dp    vdd  sg13_lv_pmos  w=0.15u l=0.33u  $ same size as xtn

* stage 3, split gates
xn3       out   dn    vns   vss  sg13_lv_nmos  w=0.15u l=0.5u   $ 12 to 22 uA fully on, output at vocm
xp3       out   dp    vps   vdd  sg13_lv_pmos  w=0.3u  l=0.5u   $ matches xn3

* reset
* xrin is wider than it needs to be for speed. Its charge when it opens
* cancels what the top-plate switches leave on the virtual ground each
* conversion, which would otherwise walk the output common mode away.
xrin      inp   rst   vocm  vss  sg13_lv_nmos  w=6u    l=0.13u
xazn      g     rst   o1    vss  sg13_lv_nmos  w=1u    l=0.13u  $ equal widths cancel most of the charge on g
xazp      g     rstb  o1    vdd  sg13_lv_pmos  w=1u    l=0.13u
xro       out   rst   vocm  vss  sg13_lv_nmos  w=1u    l=0.13u  $ output near vocm, full gate drive
.ends ringamp_half

* ---------------------------------------------------------------------------
* Ring amplifier
* ---------------------------------------------------------------------------
* The port named vcm carries vocm, the common mode of the virtual ground and
* of the outputs.
.subckt ringamp inp inn outp outn vtgn vtgp vcm rst rstb vdd vss

xhp       inp   outp  cmx   vtgn  vtgp  vcm  vps  vns  rst  rstb  vdd  vss  ringamp_half
xhn       inn   outn  cmx   vtgn  vtgp  vcm  vps  vns  rst  rstb  vdd  vss  ringamp_half

* output stage supply, cut in reset
xhead     vps   rst   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  $ shared, a few mV drop while one half slews
xfoot     vns   rstb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u

* CM sense
* The sense capacitors stay on the outputs in reset, because the outputs
* then sit on vocm themselves.
xcsp      outp  cmx   cap_cmim      w=5.8u  l=5.8u   $ 50 fF
xcsn      outn  cmx   cap_cmim      w=5.8u  l=5.8u
xsvc      cmx   rst   vcm   vss  sg13_lv_nmos  w=1u    l=0.13u

* vocm decoupling
* vocm is a ladder tap of about 10 kohm, and every reset lands the outputs'
* common-mode charge on it. 600 fF per amplifier keeps the line within a
* millivolt by the last 5 ns of reset.
xdvocm    vcm   vss   cap_cmim      w=20u   l=20u
.ends ringamp
