* pe1: one photoelectron through the SiPM and bond wire, peak at the comparator input cin above its baseline
* vth held 50 mV above the baseline replica: the comparator never switches, so its kick stays out of the peak
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time,20n)
.control
set num_threads=1
op
let vthv = v(base) + 0.05
alter vvth dc = $&vthv
tran 20p 150n
wrdata pe1_curve.txt v(xdut.xch.cin) v(base)
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
meas tran pout_rest find v(xdut.xch.pout) at=19n
meas tran pout_min min v(xdut.xch.pout) from=20n to=150n
meas tran base_rest find v(base) at=19n
let peak_mv = 1000*(cin_rest - cin_min)
let pout_peak_mv = 1000*(pout_rest - pout_min)
* R2-1: the baseline replica against the real baseline, at this corner's temperature
let base_err_mv = 1000*abs(cin_rest - base_rest)
print peak_mv pout_peak_mv base_err_mv
.endc
.end
