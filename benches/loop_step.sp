* loop_step: the step check beside the loop bench (no row): the channel unbroken, SiPM and bond wire
* attached, a quarter of a photoelectron's peak current (1.97 uA) stepped into the SiPM node with a 200 ps
* edge; the threshold 30 mV below the baseline replica, so the comparator stays at rest.
* Against the step (rest to the mean of 100-200 ns): overshoot, the first dip against the rebound after
* it; ring, peak to peak over 180-200 ns; growth, that ring over the one at 140-160 ns (above 1, an
* oscillation builds up).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
isipm 0 a dc 0 pwl(0 0 10n 0 10.2n 0.5u)
.control
set num_threads=1
op
let vthv = v(base) - 0.03
alter vvth dc = $&vthv
tran 20p 200n
meas tran out_rest find v(xdut.xch.pout) at=9.9n
meas tran out_end avg v(xdut.xch.pout) from=100n to=200n
meas tran out_dip min v(xdut.xch.pout) from=10n to=50n
meas tran t_dip min_at v(xdut.xch.pout) from=10n to=50n
let t_back = t_dip + 30n
meas tran out_back max v(xdut.xch.pout) from=$&t_dip to=$&t_back
meas tran out_mid pp v(xdut.xch.pout) from=140n to=160n
meas tran out_late pp v(xdut.xch.pout) from=180n to=200n
let step = out_rest - out_end
if step <= 0
  echo "Error: loop_step: the output did not fall with the step"
  quit 1
end
let step_mv = 1000*step
let step_overshoot_pct = 100*(out_back - out_dip)/step
let step_ring_pct = 100*out_late/step
let step_ring_growth = out_late/out_mid
print step_mv step_overshoot_pct step_ring_pct step_ring_growth
quit 0
.endc
.end
