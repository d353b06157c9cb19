* train: the whole channel on transistors fed 1,2,3,1,2,3 photoelectrons 200 ns apart
* (event times and counts as in benches/train_events.txt, which the post script reads).
* The threshold is set at half a photoelectron below the baseline replica `base`, from a 1-pe pre-run:
* vth = V(base) - (V(cin) at rest - min V(cin)) / 2. A failed pre-run leaves vth at V(base) and the
* run then fails loudly (no pulses, or pulses outside the events).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npre=1
* SiPM current into the anode node a: a sum of the specification's pulses
bsipm 0 a i = {sipm_i0} * ( npre*f1(time,20n)
+ + (1-npre)*( 1*f1(time,100n) + 2*f1(time,300n) + 3*f1(time,500n)
+ + 1*f1(time,700n) + 2*f1(time,900n) + 3*f1(time,1100n) ) )
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk > 1m
  let vthv = base_rest - pk/2
else
  echo "train: the 1-pe pre-run gave no peak at cin; vth left at the baseline"
  let vthv = base_rest
end
let pkmv = pk*1000
let vthmv = vthv*1000
print pkmv vthmv
alterparam npre = 0
reset
* alter after reset: reset reloads the circuit and would undo it
alter vvth dc = $&vthv
tran 40p 1300n
set wr_singlescale
set wr_vecnames
wrdata train_wave.txt v(out)
.endc
.end
