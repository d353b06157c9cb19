* zin: input impedance of the preamplifier with its load (the whole channel as in sabit_top, bias
* from sabit_bias), no SiPM: an AC current into `in` at the pad, |v(in)| over 1 to 100 MHz.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
iac 0 in dc 0 ac 1
.control
set num_threads=1
op
ac dec 40 1meg 100meg
let zin = mag(v(in))
meas ac zin_max_ohm max zin from=1meg to=100meg
meas ac zin_1mhz_ohm find zin at=1meg
.endc
.end
