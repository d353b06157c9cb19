* model_tr: the whole channel on transistors, one photoelectron, threshold at half a photoelectron (as the
* train bench sets it), and the noise at cin. Run by benches/model.tcl with the corner's header and cells.
* Pre-run: one photoelectron at 5 ns with the threshold source at 0.3 V; vth = V(base) - peak/2.
* Run: the same event at that threshold: tr_rise_ns, tr_fall_ns where out crosses dvdd/2.
* Noise: .noise of cin at that threshold, the SiPM current as input, 10 kHz - 10 GHz (noise_cin_v and the
* spectrum in model_noise.txt).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
bsipm 0 a i = {sipm_i0} * f1(time,5n)
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
isipm 0 a dc 0 ac 1
.control
set num_threads=1
tran 20p 40n
meas tran cin_rest find v(xdut.xch.cin) at=4.9n
meas tran base_rest find v(base) at=4.9n
meas tran cin_min min v(xdut.xch.cin) from=5n to=40n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: model_tr: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let tr_peak_mv = pk*1000
let tr_vth_mv = (vthv - cin_rest)*1000
print tr_peak_mv tr_vth_mv
set vthval = "$&vthv"
reset
alter vvth dc = $vthval
tran 20p 50n
let half = v(dvdd)[0]/2
meas tran trise when v(out)=$&half rise=1
meas tran tfall when v(out)=$&half fall=1
let tr_rise_ns = trise*1e9
let tr_fall_ns = tfall*1e9
print tr_rise_ns tr_fall_ns
noise v(xdut.xch.cin) isipm dec 20 10k 10g
let noise_cin_v = onoise_total
print noise_cin_v
setplot previous
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt onoise_spectrum
.endc
.end
