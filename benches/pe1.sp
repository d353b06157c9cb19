* pe1: one photoelectron through the SiPM and bond wire; peak at the comparator input cin, above its
* baseline. The threshold sits at the baseline replica (vth = V(base)), so the comparator is at rest.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time,20n)
.control
set num_threads=1
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
meas tran pout_rest find v(xdut.xch.pout) at=19n
meas tran pout_min min v(xdut.xch.pout) from=20n to=150n
let peak_mv = 1000*(cin_rest - cin_min)
let pout_peak_mv = 1000*(pout_rest - pout_min)
print peak_mv pout_peak_mv
.endc
.end
