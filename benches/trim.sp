* trim: one mismatch sample's search for the threshold code nearest half a photoelectron below its baseline
* Run by benches/trim.tcl, with the corner's header (its mismatch seed) and cells after this title; one
* ngspice run is one sample, whose draws hold across alter, alterparam and reset.
* 1. rest: the operating point, thr_ext high (the vth pin): cin, base and rep.
* 2. trip: DC sweeps of the vth pin across cin's rest, the channel at rest (0.25 mV steps over +-10 mV, then
*    10 uV steps over +-0.3 mV about the first crossing); vthc and cin where out crosses dvdd/2 give the
*    offset vos, the comparator tripping when cin falls below vthc + vos.
* 3. peak: one photoelectron, vth 50 mV above cin so that the comparator never switches (as in pe1.sp).
* 4. codes: thr_ext low, each code an operating point. The threshold's error e = vthc + vos - (cin - peak/2)
*    falls as the code rises. The search starts at the code that a 1.25 mV step below rep would give and
*    steps one code at a time towards e's change of sign, until two adjacent codes have e >= 0 and e < 0,
*    or an end of the range is reached.
* Lines for benches/trim.tcl (volts in mV): trim_rest CIN BASE REP, trim_trip VTHC CIN, trim_peak PEAK,
* trim_code CODE VTHC CIN.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time,1n)
.control
set num_threads=1
* the search's state, in the const plot (kept across analyses and resets)
let lo = -1
let hi = 64
let c = 0
let e = 0
let trip_vthc = -1
let trip_cin = -1
let cin_min = -1

* 1. rest
op
let cin_mv = 1000*v(xdut.xch.cin)
let base_mv = 1000*v(base)
let rep_mv = 1000*v(xdut.xch.rep)
echo "trim_rest $&cin_mv $&base_mv $&rep_mv"
let b0 = v(xdut.xch.cin)
let r0 = v(xdut.xch.rep)
let hv = v(dvdd)/2
set b0v = "$&b0"
set r0v = "$&r0"
set halfv = "$&hv"

* 2. trip: from above cin (out high) to below; +-10 mV is over 6 sigma at the offset row's 1.5 mV limit
let vhi = $b0v + 10m
let vlo = $b0v - 10m
dc vvth $&vhi $&vlo -0.25m
meas dc trip_vthc find v(xdut.xch.vthc) when v(out)=$halfv cross=1
if trip_vthc < 0
  echo "Error: trim: out never crossed dvdd/2 with the vth pin 10 mV either side of cin"
  quit 1
end
let vhi = trip_vthc + 0.3m
let vlo = trip_vthc - 0.3m
let trip_vthc = -1
dc vvth $&vhi $&vlo -10u
meas dc trip_vthc find v(xdut.xch.vthc) when v(out)=$halfv cross=1
meas dc trip_cin find v(xdut.xch.cin) when v(out)=$halfv cross=1
if trip_vthc < 0 or trip_cin < 0
  echo "Error: trim: out did not cross dvdd/2 in the fine sweep"
  quit 1
end
let vos = trip_cin - trip_vthc
let tv_mv = 1000*trip_vthc
let tc_mv = 1000*trip_cin
echo "trim_trip $&tv_mv $&tc_mv"
set vosv = "$&vos"

* 3. peak
let vthv = $b0v + 50m
alter vvth dc = $&vthv
tran 50p 12n
meas tran cin_rest find v(xdut.xch.cin) at=0.9n
meas tran cin_min min v(xdut.xch.cin) from=1n to=12n
let pk = cin_rest - cin_min
if cin_min < 0 or pk < 1m
  echo "Error: trim: the 1-pe event gave no peak at cin"
  quit 1
end
let pk_mv = 1000*pk
echo "trim_peak $&pk_mv"
let hp = pk/2
set hpv = "$&hp"

* 4. codes (the 1.25 mV step is the first guess alone: the search ends on simulated codes)
let c = floor(($r0v - ($b0v - $vosv - $hpv))/1.25m + 0.5)
if c < 0
  let c = 0
end
if c > 63
  let c = 63
end
alterparam thr_ext_hi = 0
while hi - lo > 1
  alterparam thr_code = $&c
  reset
  op
  let e = v(xdut.xch.vthc) + $vosv - v(xdut.xch.cin) + $hpv
  let vthc_mv = 1000*v(xdut.xch.vthc)
  let cin_mv = 1000*v(xdut.xch.cin)
  echo "trim_code $&c $&vthc_mv $&cin_mv"
  if e >= 0
    let lo = c
    let c = c + 1
  else
    let hi = c
    let c = c - 1
  end
end
quit 0
.endc
.end
