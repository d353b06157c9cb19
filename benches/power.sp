* power: quiescent power of sabit_top (bias, channel, decoupling) from a transient after power-up.
* The board supplies ramp from 0 in 1 us, no initial condition. The coupling capacitor charges to its rest
* on the restorer's 0.3 uA pull-up, and `out` stays high until it has (about 7 us at typ); the average
* supply currents are taken from 12 to 13 us, with the channel at rest: a run whose `out` is not low
* then fails. out_low_us: when `out` last falls, from the start of the ramp.
.include $ROOT/benches/parts.inc
.include $ROOT/spice/sabit_channel.spice
.include $ROOT/spice/sabit_top.spice
vavdd avdd_b 0 pwl(0 0 1u {vdd})
vdvdd dvdd_b 0 pwl(0 0 1u {dvdd})
xsw avdd_b avdd dvdd_b dvdd avss dvss 0 supply_wires
xir avdd_b iref iref_src
xsipm a in 0 sipm_in
vvth vth_b 0 0.25
rvth vth_b vth 1k
xdut in vth iref out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext avdd avss dvdd dvss sabit_top
.include $ROOT/benches/thr_pins.inc
xtdc tdc out dvdd dvss sg13g2_buf_1
cout out dvss 10f
.control
set num_threads=1
* steps of 10 ns at most: at typ the same power as 1 ns steps to five digits, and out low within 2 ns of
* their time, in 40 % of the time
tran 10n 13u uic
meas tran ia avg i(vavdd) from=12u to=13u
meas tran id avg i(vdvdd) from=12u to=13u
meas tran va avg v(avdd_b) from=12u to=13u
meas tran vd avg v(dvdd_b) from=12u to=13u
meas tran out_max max v(out) from=12u to=13u
let half = vd/2
if out_max > half
  echo "power: out is still high 12-13 us after the ramp's start: the channel is not at rest"
  quit 1
end
meas tran t_low when v(out)=half fall=last
let out_low_us = t_low*1e6
let p_mw = -(ia*va + id*vd)*1000
let ia_ma = -ia*1000
print p_mw ia_ma out_low_us
.endc
.end
