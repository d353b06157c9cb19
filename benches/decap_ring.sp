* decap_ring: the avdd-avss tank of sabit_decap alone on the supply bond wires, rung by the channel's current step
* The board's supplies reach the block through the bond wires of benches/parts.inc (1.5 nH, 0.15 ohm on
* avdd, dvdd and dvss, two in parallel on avss). A load across the chip's avdd and avss draws the
* channel's rest current, 5.21 mA, and steps up by 0.46 mA at 20 ns: the rise of the channel's avdd
* current in a 20-pe event (5.21 to 5.67 mA at typ, with the threshold at half a photoelectron), on an
* edge of 0.1 ns, faster than the channel's (~3 ns), so that it rings the tank hardest.
* decap_wave.txt holds ring = v(avdd) - v(avss) and v(out); `out` marks the step's edge (high from 20 to
* 21 ns), as the channel's output pulse marks the event in the settle bench. meas/settle.tcl takes the
* envelope from 1 ns after that mark and fits its decay: tau_ns (a ring that falls below 1 uV counts
* as decayed, and tau_ns is then a bound).
.include $ROOT/benches/parts.inc
vavdd avdd_b 0 {vdd}
vdvdd dvdd_b 0 {dvdd}
xsw avdd_b avdd dvdd_b dvdd avss dvss 0 supply_wires
xdut avdd avss dvdd dvss sabit_decap
* the channel's supply current
.param i_rest = 5.21m
.param i_step = 0.46m
iload avdd avss pwl(0 {i_rest} 20n {i_rest} 20.1n {i_rest + i_step})
* the step's mark
vmark out 0 pwl(0 0 20n 0 20.05n {dvdd} 21n {dvdd} 21.05n 0)
.control
set num_threads=1
tran 5p 100n
let ring = v(avdd) - v(avss)
meas tran ring_rest find ring at=19n
meas tran ring_max max ring from=20n to=100n
meas tran ring_min min ring from=20n to=100n
let ring_pp_mv = (ring_max - ring_min)*1000
print ring_pp_mv
set wr_singlescale
set wr_vecnames
wrdata decap_wave.txt ring v(out)
.endc
.end
