* train: the whole channel on transistors fed 1,2,3,1,2,3 photoelectrons 200 ns apart
* (event times and counts as in benches/train_events.txt, which the post script reads).
* The threshold is set at half a photoelectron below the baseline replica `base`, from a 1-pe pre-run:
* vth = V(base) - (V(cin) at rest - min V(cin)) / 2. A failed pre-run stops the run with an error.
* Two runs: noiseless (train_wave.txt), then with seeded noise (train_noisy_wave.txt).
* Noise: ngspice's devices are silent in transient, so an equivalent noise current at the SiPM node
* stands for them. .noise of the channel at the threshold gives sigma_cin (cin, 10 kHz - 10 GHz, the
* SiPM current as input) and |H(f)| = onoise/inoise from that node to cin. The source is a gaussian
* sequence held for nz_ts (trrandom), one-sided density 2 sig^2 nz_ts sinc^2(pi f nz_ts),
* through a VCCS into the SiPM node (a trrandom current source stays constant in ngspice 45);
* sig = sigma_cin / sqrt(2 nz_ts integral of sinc^2 |H|^2 df), so its integrated noise at cin equals
* sigma_cin. It is white at the input where the channel's own input noise rises with frequency: the same
* rms at cin, not the same spectrum. The comparator's own noise is left out. Seed: the run's .option seed,
* fixed (1) for a run without mismatch samples; reset re-applies it, so the sequence repeats run to run
* (a deck may not setseed, and `set rndseed` does not reach trrandom in ngspice 45). A source whose
* sequence is not a unit gaussian (rms 0.9 to 1.1 over the run) stops the run. noise_cin_tran_mv, the rms
* of cin before the first event of the noisy run, is printed beside noise_cin_mv (an 85 ns window: a
* spread of some 20%; far more where the channel rings).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npre=1
* SiPM current into the anode node a: a sum of the specification's pulses
bsipm 0 a i = {sipm_i0} * ( npre*f1(time,20n)
+ + (1-npre)*( 1*f1(time,100n) + 2*f1(time,300n) + 3*f1(time,500n)
+ + 1*f1(time,700n) + 2*f1(time,900n) + 3*f1(time,1100n) ) )
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
* .noise input
isipm 0 a dc 0 ac 1
* noise source: unit gaussian held for nz_ts, off (nz_g = 0, starts after the run) until sized
.param nz_ts=100p nz_td=2u nz_g=0
vnz nz 0 dc 0 trrandom(2 {nz_ts} {nz_td} 1)
gnz 0 a nz 0 {nz_g}
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: train: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let pkmv = pk*1000
let vthmv = vthv*1000
print pkmv vthmv
set vthval = "$&vthv"
* noiseless run
alterparam npre = 0
reset
* alter after reset: reset reloads the circuit and would undo it
alter vvth dc = $vthval
tran 40p 1300n
set wr_singlescale
set wr_vecnames
wrdata train_wave.txt v(out)
* noise at cin at the threshold, and the source that gives it
noise v(xdut.xch.cin) isipm dec 20 10k 10g
let scin = onoise_total
set scinval = "$&scin"
setplot previous
let hh = onoise_spectrum/inoise_spectrum
* 100e-12: nz_ts
let x = pi*frequency*100e-12
let sx = sin(x)/x
* integral over the log grid (20 points a decade): sum of g f dln(f)
let h2int = mean(hh*hh*sx*sx*frequency)*length(frequency)*ln(10)/20
let nz_sig = $scinval/sqrt(2*100e-12*h2int)
let noise_in_pa_rthz = $scinval/sqrt(mean(hh*hh*frequency)*length(frequency)*ln(10)/20)*1e12
let noise_cin_mv = $scinval*1000
print noise_cin_mv noise_in_pa_rthz
set nzval = "$&nz_sig"
* noisy run: same threshold, source on from 50 ps (its steps off the end of the run)
alterparam nz_g = $nzval
alterparam nz_td = 50p
reset
alter vvth dc = $vthval
tran 40p 1300n
meas tran nz_avg avg v(nz) from=1n to=1300n
meas tran nz_rms rms v(nz) from=1n to=1300n
let nz_std = sqrt(nz_rms*nz_rms - nz_avg*nz_avg)
print nz_std
if nz_std < 0.9
  echo "Error: train: the noise sequence has an rms below 0.9"
end
if nz_std > 1.1
  echo "Error: train: the noise sequence has an rms above 1.1"
end
meas tran cq_avg avg v(xdut.xch.cin) from=10n to=95n
meas tran cq_rms rms v(xdut.xch.cin) from=10n to=95n
let noise_cin_tran_mv = sqrt(cq_rms*cq_rms - cq_avg*cq_avg)*1000
print noise_cin_tran_mv
* onto the run's 40 ps grid: the noise's steps can give time points closer than wrdata's digits
linearize v(out)
wrdata train_noisy_wave.txt v(out)
.endc
.end
