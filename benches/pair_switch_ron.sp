* On resistance of an integrating-pair switch against the level it passes
* ---------------------------------------------------------------------------
* pair_switch_ron.sp    4u/0.13u NMOS pair switch, gate at vdd, operating points
* ---------------------------------------------------------------------------
* Run as "ngspice -b <corner header> <project>/benches/pair_switch_ron.sp" from
* a folder that holds the PSP .spiceinit; the header sets vdd, temperature and
* the kit's corner. It prints the switch's on resistance with its source at
* each level and its drain 1 mV above, the size used in cint_net.

.param vlev=0.45
vg    g  0  {vdd}
vs    s  0  {vlev}
vd    d  s  1m
xn    d  g  s  0  sg13_lv_nmos  w=4u l=0.13u

.control
foreach lv 0.40 0.45 0.46 0.47 0.50 0.55
  alterparam vlev=$lv
  reset
  op
  let r = 1m/abs(i(vd))
  echo "LEVEL $lv ron_ohm $&r"
end
.endc
.end
