* ---------------------------------------------------------------------------
* ringamp.spice    pseudo-differential ring amplifier with SC CMFB
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: input capacitor, three inverters, reset switches
* ---------------------------------------------------------------------------
* The output is inverting. Reset auto-zeroes stage 1 alone (g tied to o1),
* parks the output on vocm and cuts the output stage at vps and vns, so the
* three-stage loop is never closed without the integrating capacitor.
.subckt ringamp_half inp out cmx vtgn vtgp vocm vps vns rst rstb vdd vss

* input and common-mode feedback capacitors
xcc       inp   g     cap_cmim      w=8.2u  l=8.2u   $ 100 fF, 6x the gate load
xcf       cmx   g     cap_cmim      w=5.3u  l=5.3u   $ 40 fF

* stage 1, diode-loaded
xn1       o1    g     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
xp1       o1    g     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xdn       o1    o1    vss   vss  sg13_lv_nmos  w=0.15u l=0.5u
xdp       o1    o1    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.5u

* stage 2, drains split by the dead-zone gate
xn2       dn    o1    vss   vss  sg13_lv_nmos  w=0.8u  l=0.13u
xp2       dp    o1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xtn       dp    vtgn  dn    vss  sg13_lv_nmos  w=0.15u l=0.5u
xtp       dn    vtgp  dp    vdd  sg13_lv_pmos  w=0.15u l=0.5u

* stage 3, split gates
xn3       out   dn    vns   vss  sg13_lv_nmos  w=0.15u l=0.5u
xp3       out   dp    vps   vdd  sg13_lv_pmos  w=0.3u  l=0.5u

* reset
xrin      inp   rst   vocm  vss  sg13_lv_nmos  w=4u    l=0.13u
xazn      g     rst   o1    vss  sg13_lv_nmos  w=1u    l=0.13u
xazp      g     rstb  o1    vdd  sg13_lv_pmos  w=1u    l=0.13u
xro       out   rst   vocm  vss  sg13_lv_nmos  w=1u    l=0.13u

xwg       g     vss   cparasitic  c=2f
xwo       out   vss   cparasitic  c=4f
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
xhead     vps   rst   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u
xfoot     vns   rstb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u

* CM sense, tied to the outputs, which sit on vocm in reset
xcsp      outp  cmx   cap_cmim      w=8.2u  l=8.2u   $ 100 fF
xcsn      outn  cmx   cap_cmim      w=8.2u  l=8.2u
xsvc      cmx   rst   vcm   vss  sg13_lv_nmos  w=1u    l=0.13u

xdvocm    vcm   vss   cap_cmim      w=16.3u l=16.3u  $ 400 fF, holds vocm against reset kicks
xwcmx     cmx   vss   cparasitic  c=2f
.ends ringamp
