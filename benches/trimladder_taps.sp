* Trim ladder tap levels at three codes
* ---------------------------------------------------------------------------
* trimladder_taps.sp    vtgn, vtgp and vocm of the trim ladder, operating point
* ---------------------------------------------------------------------------
* Run as "ngspice -b <corner header> <project>/benches/trimladder_taps.sp" from
* a folder that holds the PSP .spiceinit; the header sets vdd, temperature and
* the kit's corner. The header comes first, so that the circuit is found from
* this deck's own folder.
*
* Code c puts vtgn on tap 25 + c and vtgp on tap 15 - c of 40, and vocm is
* tap 9. The deck prints each level as a fraction of vdd and its error
* against the tap, in mV, and the ladder's current.

.include ../circuits/trimladder.spice

.csparam vsup={vdd}

vdd    vdd    0  {vdd}
vhi    hi     0  {vdd}

* codes 0, 14 and 15, each ladder with its own supply branch
vs0    vdd0   vdd 0
vs14   vdd14  vdd 0
vs15   vdd15  vdd 0
x0     0  0  0  0  n0  p0  m0  vdd0  0  trimladder
x14    hi hi hi 0  n14 p14 m14 vdd14 0  trimladder
x15    hi hi hi hi n15 p15 m15 vdd15 0  trimladder

.control
op
let vs = vsup
let err_n0 = (v(n0) - 25/40*vs)*1e3
let err_p0 = (v(p0) - 15/40*vs)*1e3
let err_n14 = (v(n14) - 39/40*vs)*1e3
let err_p14 = (v(p14) - 1/40*vs)*1e3
let err_n15 = (v(n15) - vs)*1e3
let err_p15 = v(p15)*1e3
let err_m = (v(m14) - 9/40*vs)*1e3
let ua = -i(vs14)*1e6
echo "RESULT vtgn_mv_err $&err_n0 $&err_n14 $&err_n15 vtgp_mv_err $&err_p0 $&err_p14 $&err_p15 vocm_mv_err $&err_m ladder_ua $&ua"
.endc
.end
