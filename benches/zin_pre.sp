* zin_pre: input impedance of sabit_preamp alone (extracted in sign-off), its bias lines from the bias
* block fed with the 10 uA reference, its output loaded by the coupling block and 0.1 pF at cin (the
* comparator's input and wiring), as in the channel; an AC current into `in`, |v(in)| over 1 to 100 MHz.
.include $ROOT/build/netlist/sabit_bias.spice
.include $ROOT/build/netlist/sabit_acc.spice
vavdd avdd 0 {vdd}
vavss avss 0 0
iref avdd iref dc 10u
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias
xdut in pout vbp vbpc vbn vbnc avdd avss sabit_preamp
xacc pout cin base vbp vbpc avdd avss sabit_acc
ccin cin 0 0.1p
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
