* kick_dac: benches/kick.sp with the threshold from the DAC (sabit_thr, thr_ext low): inp = vthc, on Cf behind
* the mode switch; the code pins through kit buffers (benches/thr_pins.inc). Reference run at code 48 (~60 mV
* below rest); working run at the code nearest half the reference run's peak, the LSB from the operating
* points of codes 0 and 48. Otherwise as kick.sp:
* comparator with inn = cin of sabit_acc (Cc, Mb), whose input comes through 1 kOhm (RL) from a bench pulse
* shaped as the 1-pe signal at the preamplifier output (the SiPM pulse through two 80 MHz poles); bias from
* sabit_bias on bench supplies. The kick is the difference of the two runs' (cin - vthc), each taken from its
* own rest value, from the output's rising edge to the end of the run.
* figures: kick_mv (differential), kick_cin_mv and kick_vth_mv (each input), peak_mv, lsb_mv, code, tot_ns
.include $ROOT/benches/parts.inc
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
xir avdd iref iref_src
xbias iref vbp vbpc vbn vbnc avdd 0 sabit_bias
* pulse at the preamplifier output (bench part)
bs0 s0 0 v = f1(time,20n)
rp1 s0 s1 1k
cp1 s1 0 2p
ep1 s1b 0 s1 0 1
rp2 s1b s2 1k
cp2 s2 0 2p
es pout_b 0 vol = '0.6 - 0.067*v(s2)'
rl pout_b pout 1k
xacc pout cin base vbp vbpc avdd 0 sabit_acc
* the vth pin, not taken in DAC mode
vvth vth_b 0 dc 0.25
rvth vth_b vth 1k
xthr vth vthc rep thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd 0 sabit_thr
.include $ROOT/benches/thr_pins.inc
xdut vthc cin cout vbp vbpc avdd 0 sabit_comp
xbuf out cout dvdd 0 sg13g2_buf_2
xtdc tdc out dvdd 0 sg13g2_buf_1
cout out 0 10f
.control
set num_threads=1
alterparam thr_ext_hi = 0
alterparam thr_code = 0
reset
op
let cin0 = v(cin)
let v0 = v(vthc)
set v0s = "$&v0"
alterparam thr_code = 48
reset
op
let lsb = ($v0s - v(vthc)) / 48
if lsb < 0.5m
  echo "Error: kick_dac: the DAC's LSB is below 0.5 mV"
  quit 1
end
set lsbs = "$&lsb"
* reference run: the pair stays on one side
tran 10p 120n
meas tran cin_rest find v(cin) at=19n
meas tran cin_min min v(cin) from=20n to=120n
meas tran out_max max v(out) from=20n to=120n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: kick_dac: the reference run gave no peak at cin"
  quit 1
end
let hv = v(dvdd)[0]/2
if out_max > hv
  echo "Error: kick_dac: the comparator switched in the reference run"
  quit 1
end
let peak_mv = 1000*pk
let code = floor(pk / 2 / $lsbs + 0.5)
set codes = "$&code"
set hvs = "$&hv"
set pks = "$&peak_mv"
linearize v(cin) v(vthc)
set refplot = $curplot
* working run: the code nearest half a photoelectron
alterparam thr_code = $codes
reset
tran 10p 120n
meas tran ton when v(out)=$hvs rise=1
meas tran toff when v(out)=$hvs fall=1
let tot_ns = (toff - ton)*1e9
set tons = "$&ton"
set tots = "$&tot_ns"
linearize v(cin) v(vthc)
let kc = (v(cin) - v(cin)[0]) - ({$refplot}.v(cin) - {$refplot}.v(cin)[0])
let kv = (v(vthc) - v(vthc)[0]) - ({$refplot}.v(vthc) - {$refplot}.v(vthc)[0])
let kd = kc - kv
let win = time gt $tons
let nwin = mean(win)*length(win)
if nwin < 100
  echo "Error: kick_dac: too few points after the output's edge"
  quit 1
end
let kick_mv = 1000*vecmax(abs(kd)*win)
let kick_cin_mv = 1000*vecmax(abs(kc)*win)
let kick_vth_mv = 1000*vecmax(abs(kv)*win)
let peak_mv = $pks
let tot_ns = $tots
let lsb_mv = 1000*$lsbs
let code = $codes
print peak_mv lsb_mv code tot_ns kick_cin_mv kick_vth_mv
print kick_mv
quit 0
.endc
.end
