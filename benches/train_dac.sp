* train_dac: the first half of benches/train.sp's train (1, 2, 3 photoelectrons 200 ns apart,
* benches/train_dac_events.txt), noiseless, with the threshold from the DAC (thr_ext low) at the code
* nearest half a photoelectron (one repetition: the whole train's two cost CI some 8 CPU-minutes).
* Pre-run: one photoelectron at 20 ns with the bench threshold (thr_ext high, vth 50 mV above base, no
* switching), its peak at cin pk. The DAC's LSB: two operating points in DAC mode, lsb = (V(vthc) at code 0 - at code 63) / 63,
* as benches/thr.sp defines it. Code = pk / 2 / lsb rounded, within 0 to 63. A failed pre-run or a code
* outside the DAC's range stops the run with an error.
* Figures: pkmv, lsb_mv, code, vth_below_mv (V(cin) - V(vthc) at rest in the train's operating point).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npre=1
* SiPM current into the anode node a: a sum of the specification's pulses
bsipm 0 a i = {sipm_i0} * ( npre*f1(time,20n)
+ + (1-npre)*( 1*f1(time,100n) + 2*f1(time,300n) + 3*f1(time,500n) ) )
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns, the bench threshold 50 mV above the baseline replica, so that the
* comparator never switches and its kick stays out of the peak (at 0.3 V it sat below base at slow_cold,
* where base rests at 0.32 V, and the peak came out 14.9 mV against pe1's 17.8); the peak comes 6-7 ns
* after the event, so the run stops at 45 ns
op
let vthv = v(base) + 0.05
alter vvth dc = $&vthv
tran 20p 45n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=45n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: train_dac: the 1-pe pre-run gave no peak at cin"
  quit 1
end
let pkmv = pk*1000
set pkval = "$&pk"
* the DAC's LSB from codes 0 and 63
alterparam thr_ext_hi = 0
alterparam thr_code = 0
reset
op
let v0 = v(xdut.xch.vthc)
set v0val = "$&v0"
alterparam thr_code = 63
reset
op
let v63 = v(xdut.xch.vthc)
let lsb = ($v0val - v63) / 63
if lsb < 0.5m
  echo "Error: train_dac: the DAC's LSB is below 0.5 mV"
  quit 1
end
let code = floor($pkval / 2 / lsb + 0.5)
if code > 63
  echo "Error: train_dac: half a photoelectron is beyond the DAC's range"
  quit 1
end
let lsb_mv = lsb*1000
set codeval = "$&code"
set lsbval = "$&lsb_mv"
* noiseless train at that code
alterparam thr_code = $codeval
alterparam npre = 0
reset
tran 40p 720n
set wr_singlescale
set wr_vecnames
wrdata train_wave.txt v(out)
let vth_below_mv = 1000*(v(xdut.xch.cin)[0] - v(xdut.xch.vthc)[0])
let pkmv = $pkval*1000
let lsb_mv = $lsbval
let code = $codeval
print pkmv lsb_mv code vth_below_mv
quit 0
.endc
.end
