* supply: no events, ripple on the board's analog rail; the channel must give no pulse and keep out low
* Ripple: 5 mV amplitude (10 mV peak-to-peak, under 1% of the rail) on the board's 1.2 V analog rail, at
* 20, 50, 100, 200 and 400 MHz, one frequency at a time, at the board end of the avdd wire. Below ~1 MHz
* the rail's regulator removes ripple; from tens to hundreds of MHz the rail has only the board's
* capacitors, and carries what the board's logic draws from it or couples into it: switching-regulator
* edges (tens of MHz), the TDC's and readout's clocks and their harmonics (100-400 MHz), the other
* channels' buffers. 10 mV peak-to-peak is the usual budget for that noise on a low-voltage analog rail.
* Ground: the chip's supply landing (board end of the avss and dvss wires) and the returns of the SiPM
* and of the threshold source are one node of the board's plane, gnd_c = 0 in the transients. A voltage
* between them is an input signal, not supply ripple: it drives Ct (45.9 pF) against `in`, which
* follows avss (2 mV at 100 MHz is ~58 uA, twenty photoelectrons' peak). The AC run prints that
* transfer too (ground_gain_max), for the board's rule; no row holds it.
* Frame: benches/top.inc with the rail's source on ripple and the landing on its own node gnd_c.
* dvdd comes from its own rail, without ripple.
* The threshold sits at half a photoelectron below the baseline (1-pe pre-run, ripple off, as in the
* train). AC first: the transfer from the board's avdd, and from gnd_c, to cin - vth (at rest);
* supply_ac.txt holds the first, |H| in V/V from 1 MHz to 1 GHz, with half the pre-run's 1-pe peak
* (half_pe_v: the ripple that reaches the threshold is half_pe_v/|H|; make supply-curve records it).
* Then five transients. Each starts from the operating point at rest; the ripple starts at 20 ns (rip_t0,
* set from ton below) and runs six periods or 100 ns, whichever is longer. Each is written with v(out),
* cin_vth = v(cin) - v(vthc) and its measuring window, win_from = rip_t0 to win_to = the run's end, so
* that the start from the operating point stays outside it. meas/ripple.tcl takes, inside the window, the
* output pulses (ripple_pulses, rising edges), the fraction of the window that out is high
* (ripple_high_frac, the largest over the five runs: a latched output counts one pulse but reads near 1
* here), the largest ripple at cin - vth (ripple_cin_mv, half the peak-to-peak) and the least cin - vth
* (ripple_margin_mv, the distance to the threshold).
.include $ROOT/benches/parts.inc
.include $ROOT/spice/sabit_channel.spice
.include $ROOT/spice/sabit_top.spice
.param rip_f=100meg rip_a=0 rip_t0=20n npe=1
vavdd avdd_b gnd_c dc {vdd} ac 0 sin({vdd} {rip_a} {rip_f} {rip_t0})
vdvdd dvdd_b gnd_c dc {dvdd}
vgnd gnd_c 0 dc 0 ac 0
xsw avdd_b avdd dvdd_b dvdd avss dvss gnd_c supply_wires
xir avdd_b iref iref_src
vvth vth_b 0 0.3
rvth vth_b vth 1k
xdut in vth iref out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext avdd avss dvdd dvss sabit_top
.include $ROOT/benches/thr_pins.inc
xtdc tdc out dvdd dvss sg13g2_buf_1
cout out dvss 10f
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * npe * f1(time,20n)
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns, no ripple
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: supply: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let pkmv = pk*1000
let vthmv = vthv*1000
print pkmv vthmv
set vthval = "$&vthv"
let halfpe = pk/2
set halfpeval = "$&halfpe"
* no events from here on
alterparam npe = 0
reset
alter vvth dc = $vthval
set wr_singlescale
set wr_vecnames
* AC: board avdd, then the landing gnd_c, to cin - vth
alter vavdd acmag = 1
ac dec 50 1meg 1g
let hr = mag(v(xdut.xch.cin) - v(xdut.xch.vthc))
let rail_gain_max = vecmax(hr)
let rail_gain_mhz = vecmax(real(frequency)*(hr ge rail_gain_max))/1e6
print rail_gain_max rail_gain_mhz
let h_vv = hr
let half_pe_v = 0*hr + $halfpeval
wrdata supply_ac.txt h_vv half_pe_v
alter vavdd acmag = 0
alter vgnd acmag = 1
ac dec 50 1meg 2g
let hg = mag(v(xdut.xch.cin) - v(xdut.xch.vthc))
let ground_gain_max = vecmax(hg)
let ground_gain_mhz = vecmax(real(frequency)*(hg ge ground_gain_max))/1e6
print ground_gain_max ground_gain_mhz
* transients: 20 ns at rest (ton), then six periods of ripple or 100 ns, whichever is longer
let ton = 20n
set tonval = "$&ton"
alterparam rip_t0 = $tonval
alterparam rip_a = 5m
foreach fm 20 50 100 200 400
  let fr = $fm*1e6
  let tst = 6/fr
  if tst < 100n
    let tst = 100n
  end
  let tst = tst + $tonval
  set fval = "$&fr"
  set tval = "$&tst"
  alterparam rip_f = $fval
  reset
  alter vvth dc = $vthval
  tran 20p $tval
  let cin_vth = v(xdut.xch.cin) - v(xdut.xch.vthc)
  let win_from = 0*time + $tonval
  let win_to = 0*time + $tval
  wrdata ripple_{$fm}.txt cin_vth v(out) win_from win_to
end
.endc
.end
