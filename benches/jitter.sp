* jitter: rms jitter at one photoelectron, estimated as sigma_v / slope at the threshold crossing of cin.
* sigma_v = sqrt(sigma_cin^2 + sigma_comp^2):
*   sigma_cin  integrated .noise at cin (whole channel, SiPM and bond wire at the input), 10 kHz - 10 GHz;
*   sigma_comp input-referred noise of a second sabit_comp, biased by its own sabit_bias on bench supplies,
*              inn at the channel's rest level and inp at the trip point that a DC sweep finds (DR-6):
*              its integrated output noise over its low-frequency gain (the input-referred density
*              integrated to 10 GHz would count noise far above the comparator's bandwidth).
* slope: dv(cin)/dt at the vth crossing of a 1-pe transient, vth = V(base) - peak/2 from a 1-pe pre-run.
* ngspice's devices are silent in transient, so this is an estimate from .noise, and says so.
* Post script meas/jitter.tcl: jitter_wave.txt, jitter_noise.txt and the per-device totals at cin
* (jitter_cin_noise.raw, from the points-per-summary argument of .noise) give sigma_ps and the largest
* noise contributors; the noise at cin referred to the SiPM current (jitter_in_noise.txt, inoise_spectrum)
* with the SiPM's Ct, pad and bond wire (read from the devices into jitter_noise.txt) gives the input's
* series and parallel noise, en_nv_rthz and in_pa_rthz (benches/jitter_floor.sp takes them).
* npe (default 1): the timed transient carries npe photoelectrons, the threshold and the noise stay those
* of one (bench timing: --at npe=1,2,3,5,10,20); anything but 1 reloads the circuit for that transient and
* runs it to 100 ns.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
.param npe=1
.csparam npe_timed = {npe}
* photoelectrons of the SiPM's pulse: one, then npe for the timed transient
.param npe_now=1
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0*npe_now} * f1(time,20n)
isipm 0 a dc 0 ac 1
* comparator noise sub-bench: its own bias and comparator on bench supplies (its noise stays out of cin),
* inputs through 1 kOhm, output into the buffer
vavdd2 avdd2 0 {vdd}
vdvdd2 dvdd2 0 {dvdd}
xir2 avdd2 iref2 iref_src
xbias2 iref2 vbp2 vbpc2 vbn2 vbnc2 avdd2 0 sabit_bias
vcm2 cm2_b 0 0.3
rcm2 cm2_b inn2 1k
vinp2 inp2_b 0 dc 0.3 ac 1
rinp2 inp2_b inp2 1k
xcmp2 inp2 inn2 cout2 vbp2 vbpc2 avdd2 0 sabit_comp
xbuf2 o2 cout2 dvdd2 0 sg13g2_buf_2
.control
set num_threads=1
* each result is copied to a string at once: a failed measure then stops the run with an error
* pre-run: rest level and 1-pe peak at cin
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: jitter: the 1-pe pre-run gave no peak at cin"
end
let vthx = base_rest - pk/2
let lo = cin_rest - 0.02
let hi = cin_rest + 0.02
set vthval = "$&vthx"
set cinval = "$&cin_rest"
set loval = "$&lo"
set hival = "$&hi"
alter vvth dc = $vthval
* comparator sub-bench at the same common mode: trip point by a DC sweep of inp
alter vcm2 dc = $cinval
dc vinp2 $loval $hival 0.1m
let vhalf = v(dvdd2)[0]/2
set vhalfval = "$&vhalf"
meas dc vtrip when v(cout2)=$vhalfval cross=1
set vtripval = "$&vtrip"
alter vinp2 dc = $vtripval
* noise at cin, the SiPM current as input; per-device totals for the post script
noise v(xdut.xch.cin) isipm dec 20 10k 10g 1
let scin = onoise_total
set scinval = "$&scin"
set filetype=ascii
write jitter_cin_noise.raw
* the same noise referred to the SiPM current, A/rtHz
setplot previous
set wr_singlescale
set wr_vecnames
wrdata jitter_in_noise.txt inoise_spectrum
* comparator noise at its trip point, referred to its input by its gain at 10 kHz
noise v(cout2) vinp2 dec 20 10k 10g
let scout = onoise_total
set scoutval = "$&scout"
setplot previous
let comp_gain = onoise_spectrum[0]/inoise_spectrum[0]
set gainval = "$&comp_gain"
print comp_gain
if comp_gain < 10
  echo "Error: jitter: comparator gain at its trip point below 10"
end
* 1-pe transient at the threshold, fine steps near the crossing for the slope fit
* (npe photoelectrons: the circuit reloaded with them, the threshold set again)
set tstop = 60n
if npe_timed ne 1
  if npe_timed < 1
    echo "Error: jitter: npe below 1"
  end
  set npeval = "$&npe_timed"
  alterparam npe_now = $npeval
  reset
  alter vvth dc = $vthval
  set tstop = 100n
end
tran 10p $tstop 0 10p
wrdata jitter_wave.txt v(xdut.xch.cin)
* figures for the post script, in a plot of their own
setplot new
let vth = $vthval
let sigma_cin_v = $scinval
let sigma_comp_v = $scoutval/$gainval
* the SiPM's network as simulated, for the fit of the input's noise
let sipm_ct_f = @c.xsipm.ct[capacitance]
let pad_c_f = @c.xsipm.cpad[capacitance]
let bw_l_h = @l.xsipm.xbw.lw[inductance]
let bw_r_ohm = @r.xsipm.xbw.rw[resistance]
print vth sigma_cin_v sigma_comp_v sipm_ct_f pad_c_f bw_l_h bw_r_ohm > jitter_noise.txt
print vth sigma_cin_v sigma_comp_v
.endc
.end
