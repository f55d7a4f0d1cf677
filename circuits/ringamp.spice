* ---------------------------------------------------------------------------
* ringamp.spice    pseudo-differential ring amplifier with SC CMFB
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: input capacitor, three inverters, reset switches
* ---------------------------------------------------------------------------
* The output is inverting. During reset the port goes to vocm and the output
* is tied to the first gate, so cc stores the trip point against vocm.
* Stages 1 and 2 use L = 0.5 um because their current at mid-rail then moves
* about 4x from ss at -20 C to tt, against 10x at minimum length.
.subckt ringamp_half inp out cmx vtgn vtgp vocm rst rstb vdd vss

* input and common-mode feedback capacitors
xcc       inp   g     cap_cmim      w=8.2u  l=8.2u   $ 100 fF, 6x the gate load
xcf       cmx   g     cap_cmim      w=3.65u l=3.65u  $ 20 fF, cf/cc = 0.2 bounds the CM drift

* stage 1, diode-loaded
xn1       o1    g     vss   vss  sg13_lv_nmos  w=0.5u  l=0.5u   $ about 9 uA at tt, 3 uA at ss -20 C
xp1       o1    g     vdd   vdd  sg13_lv_pmos  w=1u    l=0.5u   $ balances xn1 at mid-rail
xdn       o1    o1    vss   vss  sg13_lv_nmos  w=0.25u l=0.5u   $ gain near 2 keeps o1 fast
xdp       o1    o1    vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.5u   $ pairs with xdn

* stage 2, drains split by the dead-zone gate
xn2       dn    o1    vss   vss  sg13_lv_nmos  w=0.5u  l=0.5u   $ about 8 uA at tt, 2.6 uA at ss -20 C
xp2       dp    o1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.5u   $ balances xn2
xtn       dp    vtgn  dn    vss  sg13_lv_nmos  w=0.3u  l=0.13u  $ I*R sets the dead zone
xtp       dn    vtgp  dp    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  $ same size as xtn

* stage 3, split gates
xn3       out   dn    vss   vss  sg13_lv_nmos  w=0.15u l=0.5u   $ 20 to 40 uA peak limits the overshoot
xp3       out   dp    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.5u   $ 12 to 25 uA peak
xco       out   vss   cap_cmim      w=11.5u l=11.5u  $ 200 fF, steadies the reset loop

* reset
xrin      inp   rst   vocm  vss  sg13_lv_nmos  w=2u    l=0.13u  $ near vocm, full drive
xrfn      g     rst   out   vss  sg13_lv_nmos  w=8u    l=0.3u   $ mid-rail, about 12 kohm at ss -20 C
xrfp      g     rstb  out   vdd  sg13_lv_pmos  w=8u    l=0.3u   $ equal width cancels injection

xwg       g     vss   cparasitic  c=2f
xwo       out   vss   cparasitic  c=4f
.ends ringamp_half

* ---------------------------------------------------------------------------
* Ring amplifier
* ---------------------------------------------------------------------------
* The port named vcm carries vocm, the common mode of the virtual ground and
* of the outputs.
.subckt ringamp inp inn outp outn vtgn vtgp vcm rst rstb vdd vss

xhp       inp   outp  cmx   vtgn  vtgp  vcm  rst  rstb  vdd  vss  ringamp_half
xhn       inn   outn  cmx   vtgn  vtgp  vcm  rst  rstb  vdd  vss  ringamp_half

* CM sense, on the outputs while amplifying and on vocm during reset
xcsp      sp    cmx   cap_cmim      w=5.8u  l=5.8u   $ 50 fF, sense gain near 0.6
xcsn      sn    cmx   cap_cmim      w=5.8u  l=5.8u   $ matches xcsp
xsop      sp    rstb  outp  vss  sg13_lv_nmos  w=1u    l=0.13u  $ outputs stay below 0.45 V
xson      sn    rstb  outn  vss  sg13_lv_nmos  w=1u    l=0.13u  $ same as xsop
xsvp      sp    rst   vcm   vss  sg13_lv_nmos  w=1u    l=0.13u  $ reset to vocm
xsvn      sn    rst   vcm   vss  sg13_lv_nmos  w=1u    l=0.13u  $ same as xsvp
xsvc      cmx   rst   vcm   vss  sg13_lv_nmos  w=1u    l=0.13u  $ same as xsvp

xwcmx     cmx   vss   cparasitic  c=2f
.ends ringamp
