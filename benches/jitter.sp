* jitter: rms jitter at one photoelectron, estimated as sigma_v / slope at the threshold crossing of cin.
* sigma_v = sqrt(sigma_cin^2 + sigma_comp^2):
*   sigma_cin  integrated .noise at cin (whole channel, SiPM and bond wire at the input), 10 kHz - 10 GHz;
*   sigma_comp input-referred noise of a second sabit_comp, biased by its own sabit_bias, with its inputs
*              at the channel's rest level and inp at the trip point that a DC sweep finds (DR-6).
* slope: dv(cin)/dt at the vth crossing of a 1-pe transient, vth = V(base) - peak/2 from a 1-pe pre-run.
* ngspice's devices are silent in transient, so this is an estimate from .noise, and says so.
* The post script meas/jitter.tcl reads jitter_wave.txt and jitter_noise.txt and prints sigma_ps.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time,20n)
isipm 0 a dc 0 ac 1
* comparator noise sub-bench: its own bias and comparator, inputs through 1 kOhm, output into the buffer
xir2 avdd_b iref2 iref_src
xbias2 iref2 vbp2 vbpc2 vbn2 vbnc2 avdd avss sabit_bias
vcm2 cm2_b 0 0.3
rcm2 cm2_b inn2 1k
vinp2 inp2_b 0 0.3
rinp2 inp2_b inp2 1k
xcmp2 inp2 inn2 cout2 vbp2 vbpc2 avdd avss sabit_comp
xbuf2 o2 cout2 dvdd dvss sg13g2_buf_2
.control
set num_threads=1
* pre-run: rest level and 1-pe peak at cin
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
let vth = base_rest - pk/2
alter vvth dc = $&vth
* the comparator sub-bench at the same common mode: find the trip point
alter vcm2 dc = $&cin_rest
let lo = cin_rest - 0.02
let hi = cin_rest + 0.02
dc vinp2 $&lo $&hi 0.1m
meas dc vtrip when v(cout2)=$&dvdd/2 cross=1
alter vinp2 dc = $&vtrip
* noise at cin: input the SiPM current
noise v(xdut.xch.cin) isipm dec 20 10k 10g
let sigma_cin_v = onoise_total
* comparator noise referred to its input at the trip point
noise v(cout2) vinp2 dec 20 10k 10g
let sigma_comp_v = inoise_total
print sigma_cin_v sigma_comp_v vth > jitter_noise.txt
print sigma_cin_v sigma_comp_v
* the 1-pe transient at the threshold, fine steps near the crossing for the slope fit
tran 10p 60n 0 10p
set wr_singlescale
set wr_vecnames
wrdata jitter_wave.txt v(xdut.xch.cin)
.endc
.end
