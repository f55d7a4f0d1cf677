* StrongARM comparator characterisation
* ---------------------------------------------------------------------------
* strongarm_offset.sp    StrongARM decision, kickback, offset and power bench
* ---------------------------------------------------------------------------
* Run as "ngspice -b <corner header> <project>/benches/strongarm_offset.sp"
* from a folder that holds the PSP .spiceinit. The header comes first, so
* that ngspice resolves the circuit's relative include from this deck's own
* folder.

.include ../circuits/strongarm.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4
.param cm=0.1 dl=0.2 ramp=0 tper=100n thigh=10n tstart=45n
.csparam vsup={vdd}

* ---------------------------------------------------------------------------
* supplies, comparator apart from clock buffer and load
* ---------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddl   vddl   0  {vdd}

* ---------------------------------------------------------------------------
* clock, high 45-55 ns of each 100 ns conversion
* ---------------------------------------------------------------------------
* The offset ramp strobes every 10 ns to save run time.
vck    ck0    0  pulse(0 {vdd} {tstart} 50p 50p {thigh} {tper})
xckbuf clk    ck0  vddl 0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* input pattern, 1 kohm and 100 fF per side
* ---------------------------------------------------------------------------
* The differential value of strobe k is applied at 70 ns of the previous
* conversion, as the int2 output moves during its reset. The large steps
* (dl) are cut to 2*cm so that neither input goes below vss.
.param d0=1m    d1=-1m   d2={dl}  d3=-1m  d4={-dl}  d5=1m
.param d6=-0.2m d7=0.2m  d8={-dl} d9=0.2m d10={dl}  d11=-0.2m

* The offset ramp climbs from -20 mV to +20 mV in 1 us and returns, at
* 0.4 mV per strobe.
bdiff  dif    0  v=ramp ? (time < 1u ? -20m + 40m*time/1u : 60m - 40m*time/1u) : pwl(time,
+  0,      d0,  70n,  d0,  70.1n,  d1,  170n,  d1,  170.1n,  d2,
+  270n,   d2,  270.1n,  d3,  370n,  d3,  370.1n,  d4,  470n,  d4,
+  470.1n, d5,  570n,  d5,  570.1n,  d6,  670n,  d6,  670.1n,  d7,
+  770n,   d7,  770.1n,  d8,  870n,  d8,  870.1n,  d9,  970n,  d9,
+  970.1n, d10, 1070n, d10, 1070.1n, d11, 2000n, d11)
bsrcp  srcp   0  v=cm+v(dif)/2
bsrcn  srcn   0  v=cm-v(dif)/2
rsrcp  srcp   inp  1k
rsrcn  srcn   inn  1k
cinp   inp    0  100f
cinn   inn    0  100f

* ---------------------------------------------------------------------------
* comparator and its load
* ---------------------------------------------------------------------------
xdut   inp inn clk outp outn vdd 0  strongarm
xbufp  bp  outp vddl 0  sg13g2_buf_2
xinvp  ip  outp vddl 0  sg13g2_inv_2
xbufn  bn  outn vddl 0  sg13g2_buf_2
xinvn  in  outn vddl 0  sg13g2_inv_2

.control
* input common modes
let cms = vector(2)
let cms[0] = 0.1
let cms[1] = 0.35
* expected sign of each strobe, 1 and -1 stand for +dl and -dl
let dlist = vector(12)
let dlist[0] = 1m
let dlist[1] = -1m
let dlist[2] = 1
let dlist[3] = -1m
let dlist[4] = -1
let dlist[5] = 1m
let dlist[6] = -0.2m
let dlist[7] = 0.2m
let dlist[8] = -1
let dlist[9] = 0.2m
let dlist[10] = 1
let dlist[11] = -0.2m

* decision, delay, kickback and power
let j = 0
while j lt 2
  let cmnow = cms[j]
  let dlnow = 2*cmnow
  if dlnow gt 0.5
    let dlnow = 0.5
  end
  alterparam cm = $&cmnow
  alterparam dl = $&dlnow
  reset
  tran 0.1n 1200n

  let vhalf = vsup/2
  let od = v(outp) - v(outn)
  let kick = v(inp) - v(srcp)
  let kickd = (v(inp) - v(inn)) - v(dif)
  let k = 0
  let fails = 0
  let worstdel = 0
  let worstkick = 0
  let worstkickd = 0
  let worstkickr = 0
  while k lt 12
    let tfrom = k*100n + 40n
    let tto = k*100n + 60n
    meas tran tck when v(clk)=$&vhalf rise=1 from=$&tfrom to=$&tto
    let t2 = tck + 2n
    let t40 = tck + 40n
    let od2 = 0
    let od40 = 0
    meas tran od2 find od at=$&t2
    meas tran od40 find od at=$&t40
    let want = dlist[k]
    if abs(want) gt 0.9
      let want = want*dlnow
    end
    let wantmv = 1e3*want
    if want gt 0
      let ok2 = od2 gt 0.8*vsup
      let ok40 = od40 gt 0.8*vsup
    else
      let ok2 = od2 lt -0.8*vsup
      let ok40 = od40 lt -0.8*vsup
    end
    if ok2 eq 0
      let fails = fails + 1
    end
    if ok40 eq 0
      let fails = fails + 1
    end
    let tdel = 0
    if k gt 0
      let prev = dlist[k-1]
      if want*prev lt 0
        let tflip = tck + 99n
        meas tran tflip when od=0 cross=1 from=$&tck to=$&t40
        let tdel = 1e9*(tflip - tck)
        if tdel gt worstdel
          let worstdel = tdel
        end
      end
    end
    let te0 = tck - 1n
    let te1 = tck + 9n
    let tr1 = tck + 20n
    meas tran kpk max kick from=$&te0 to=$&te1
    meas tran kmn min kick from=$&te0 to=$&te1
    meas tran kdpk max kickd from=$&te0 to=$&te1
    meas tran kdmn min kickd from=$&te0 to=$&te1
    meas tran rpk max kick from=$&te1 to=$&tr1
    meas tran rmn min kick from=$&te1 to=$&tr1
    let kk = 1e3*max(abs(kpk), abs(kmn))
    let kd = 1e3*max(abs(kdpk), abs(kdmn))
    let kr = 1e3*max(abs(rpk), abs(rmn))
    if kk gt worstkick
      let worstkick = kk
    end
    if kd gt worstkickd
      let worstkickd = kd
    end
    if kr gt worstkickr
      let worstkickr = kr
    end
    echo "strobe $&k  vin_mv $&wantmv  od2 $&od2  od40 $&od40  delay_ns $&tdel  kick_mv $&kk  kick_dm_mv $&kd  kick_reset_mv $&kr"
    let k = k + 1
  end

  meas tran ivdd avg i(vdd) from=100n to=1200n
  let pwr = -1e6*ivdd*vsup
  echo "RESULT cm $&cmnow  fails $&fails  delay_ns_max $&worstdel  kick_mv $&worstkick  kick_dm_mv $&worstkickd  kick_reset_mv $&worstkickr  power_uw $&pwr"
  let j = j + 1
end

* offset ramps
alterparam ramp = 1
alterparam tper = 10n
alterparam thigh = 4n
alterparam tstart = 5n
let j = 0
while j lt 2
  let cmnow = cms[j]
  alterparam cm = $&cmnow
  reset
  tran 0.1n 2u

  let od = v(outp) - v(outn)

  * The trip point lies within the last 0.4 mV step before the output
  * flips, so half a step is taken off each reading.
  let tup = -1
  let tdn = -1
  meas tran tup when od=0 rise=1 from=10n to=1u
  meas tran tdn when od=0 fall=1 from=1u to=2u
  if tup gt 0
    meas tran vup find v(dif) at=$&tup
    let offup = 1e3*(vup - 0.2m)
  else
    let offup = 999
  end
  if tdn gt 0
    meas tran vdn find v(dif) at=$&tdn
    let offdn = 1e3*(vdn + 0.2m)
  else
    let offdn = 999
  end
  let offmv = (offup + offdn)/2
  let hystmv = offup - offdn
  echo "RESULT cm $&cmnow  offset_mv $&offmv  up_mv $&offup  down_mv $&offdn  hysteresis_mv $&hystmv"
  let j = j + 1
end
.endc

.end
