* ---------------------------------------------------------------------------
* strongarm.spice    PMOS-input StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------

.subckt strongarm inp inn clk outp outn vdd vss

* clock inverter
xckp   clkb clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives the tail and four reset gates
xckn   clkb clk  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half the pmos, balanced edges

* input pair and tail
xtail  tail clkb vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ narrow, slows the tail edge and so the kickback
xinp   fp   inp  tail vdd sg13_lv_pmos w=4u   l=0.4u  ng=4  $ 1.6 um2 puts the pair sigma near 2.5 mV
xinn   fn   inn  tail vdd sg13_lv_pmos w=4u   l=0.4u  ng=4  $ matched to xinp

* cross-coupled latch
xlpp   lp   ln   fp   vdd sg13_lv_pmos w=2u   l=0.26u ng=2  $ longer than minimum for latch offset
xlpn   ln   lp   fn   vdd sg13_lv_pmos w=2u   l=0.26u ng=2  $ matched to xlpp
xlnp   lp   ln   vss  vss sg13_lv_nmos w=1u   l=0.26u ng=1  $ holds the losing side at vss
xlnn   ln   lp   vss  vss sg13_lv_nmos w=1u   l=0.26u ng=1  $ matched to xlnp

* reset to vss while clk is low
xrfp   fp   clkb vss  vss sg13_lv_nmos w=0.3u l=0.26u ng=1  $ weak, slows the kick at the clock fall
xrfn   fn   clkb vss  vss sg13_lv_nmos w=0.3u l=0.26u ng=1  $ matched to xrfp
xrlp   lp   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clears lp
xrln   ln   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ matched to xrlp

* isolation inverters
* The SR latch loads its set node by an amount that depends on the held
* bit, which gave several mV of hysteresis when lp and ln drove it
* directly. An inverter per side gives both nodes the same load.
xbpp   lpb  lp   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ small, it is the only load on lp
xbnp   lpb  lp   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small, it is the only load on lp
xbpn   lnb  ln   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ mirror of xbpp
xbnn   lnb  ln   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ mirror of xbnp

* SR latch, set low on lnb (inp above inn) or lpb
xsp1   outp lnb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives one buf_2 and one inv_2
xsp2   outp outn vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ same as xsp1
xsn1   outp lnb  mp   vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ two in series match one pmos pull-up
xsn2   mp   outn vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ same as xsn1
xsp3   outn lpb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ mirror of xsp1
xsp4   outn outp vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ mirror of xsp2
xsn3   outn lpb  mn   vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ mirror of xsn1
xsn4   mn   outp vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ mirror of xsn2

.ends strongarm
