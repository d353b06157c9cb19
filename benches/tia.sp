* tia: transimpedance v(out of the preamplifier)/i(SiPM) with the SiPM (45.9 pF), its bond wire and
* the pad at the input and every supply wire; -3 dB frequency measured from the mid-band maximum
* (above the coupling high-pass, which sits at cin, not at the preamplifier's output).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
isipm 0 a dc 0 ac 1
.control
set num_threads=1
op
ac dec 40 1meg 2g
let zt = mag(v(xdut.xch.pout))
wrdata tia_curve.txt zt
meas ac zt_mid_ohm max zt from=1meg to=2g
let zl = zt_mid_ohm/sqrt(2)
meas ac bw_hz when zt=zl fall=last
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
