* settle: the avdd-avss ring after one 20-pe event, and the supply loop's gain
* The threshold sits at half a photoelectron (1-pe pre-run, as in the train). Transient: 20 pe at 20 ns;
* settle_wave.txt holds ring = v(avdd) - v(avss) and v(out); meas/settle.tcl takes the envelope (half
* the peak-to-peak of 2 ns windows, each less its least-squares line, which takes the event's slow supply
* drift) from 1 ns after the output pulse's end and fits its decay: tau_ns. An envelope that falls below
* 1 uV (ngspice's vntol) is decayed (ring_decayed = 1): tau_ns is then fitted above the floor, or bounded
* from the first window to the floor, or, if the ring is below it by the pulse's end, from the largest
* window during the pulse to the first one after it.
*
* Supply loop gain (AC, at rest): avdd-avss ripple moves Mf's source (on avss) and the preamplifier's
* currents; G1, M1, the FVF node and M3's current from avdd return current onto the tank. The loop is
* not broken: its gain is read from the power balance of the tank. A current iinj into avdd out of avss
* (on chip) sets the ring's own mode (avss moves against board ground as the wires divide it). The
* passive network (the three supply wires' R, and sabit_decap, measured alone as xdcp) absorbs Ppas; the
* source delivers Pinj = Re(vd) per A^2. The channel adds Pch = Pinj - Ppas, and
*   G = -Pch/Ppas = 1 - Pinj/Ppas,
* the share of the tank's losses that the channel gives back: a ring of the passive network decaying
* with tau0 decays with tau0/(1-G), and G >= 1 is an oscillator. supply_loop_gain is the largest G where
* |vd/iinj| is within 3 dB of its peak (ring_mhz). Check: without the damper, at slow_cold, G = 1.57 and
* the transient's ring grows with 38 ns, against 20/(1.57-1) = 35 ns from G and the bare tank's 20 ns.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npe=1
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * npe * f1(time,20n)
* AC injection across the chip's supply pins
iinj avss avdd dc 0 ac 0
* the passive decoupling alone, for its avdd-avss admittance (its dvdd-dvss MIMs shorted to ground)
xdcp dp 0 0 0 sabit_decap
vdcp dp 0 dc 0 ac 0
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: settle: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let vthmv = vthv*1000
print vthmv
set vthval = "$&vthv"
* 20 photoelectrons
alterparam npe = 20
reset
alter vvth dc = $vthval
tran 20p 200n
let ring = v(avdd) - v(avss)
meas tran ring_max max ring from=20n to=200n
meas tran ring_min min ring from=20n to=200n
let ring_pp_mv = (ring_max - ring_min)*1000
print ring_pp_mv
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt ring v(out)
* AC at rest, threshold as above
alter iinj acmag = 1
alter vdcp acmag = 1
ac dec 100 50meg 3g
let vd = v(avdd) - v(avss)
let zm = mag(vd)
let ydc = -i(vdcp)
* wire losses: Re((v(m) - v(pad)) conj(i)) of each wire's R
let wa = real((v(xsw.xa.m) - v(avdd))*conj(l.xsw.xa.lw#branch))
let ws1 = real((v(xsw.xs1.m) - v(avss))*conj(l.xsw.xs1.lw#branch))
let ws2 = real((v(xsw.xs2.m) - v(avss))*conj(l.xsw.xs2.lw#branch))
let ppas = wa + ws1 + ws2 + real(ydc)*zm*zm
let pinj = real(vd)
let gl = 1 - pinj/ppas
let zpk = vecmax(zm)
let fpk = vecmax(real(frequency)*(zm ge zpk))
let inband = zm ge zpk/sqrt(2)
let gband = gl*inband - 1e3*(1 - inband)
let supply_loop_gain = vecmax(gband)
let ring_mhz = fpk/1e6
let zpeak_ohm = zpk
print supply_loop_gain ring_mhz zpeak_ohm
.endc
.end
