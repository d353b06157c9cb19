* tot_pe: the whole channel on transistors fed one event of npe photoelectrons, its ToT and arrival delay
* The threshold is set at half a photoelectron below the baseline replica `base`, from a 1-pe pre-run as in
* the train: vth = V(base) - (V(cin) at rest - min V(cin)) / 2. A failed pre-run stops the run with an error.
* Then one event of npe photoelectrons at 50 ns, no noise. Edges are the crossings of dvdd/2 by `out`:
* tot_ns = fall - rise, delay_ns = rise - 50 ns. pulses counts the rising crossings of the run; anything but
* one pulse that starts and ends low stops the run with an error.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npe=1
.param npre=1
* SiPM current into the anode node a: the pre-run's photoelectron at 20 ns, or npe at 50 ns
bsipm 0 a i = {sipm_i0} * ( {npre}*f1(time,20n) + (1-{npre})*{npe}*f1(time,50n) )
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
.control
set num_threads=1
* pre-run: one photoelectron at 20 ns
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: tot_pe: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let pkmv = pk*1000
let vthmv = vthv*1000
print pkmv vthmv
set vthval = "$&vthv"
* the event
alterparam npre = 0
reset
* alter after reset: reset reloads the circuit and would undo it
alter vvth dc = $vthval
tran 20p 250n
* half the board's dvdd
let vh = v(dvdd_b)[0]/2
let hi = v(out) gt vh
let n = length(hi)
let n1 = n - 1
let n2 = n - 2
let dh = hi[1,$&n1] - hi[0,$&n2]
let pulses = mean(dh gt 0.5)*length(dh)
let falls = mean(dh lt -0.5)*length(dh)
let hi_first = hi[0]
let hi_last = hi[$&n1]
print pulses
if hi_first > 0.5
  echo "Error: tot_pe: out starts high"
end
if hi_last > 0.5
  echo "Error: tot_pe: out ends high (the run is too short, or out is stuck)"
end
if pulses ne 1
  echo "Error: tot_pe: not one pulse"
end
if falls ne 1
  echo "Error: tot_pe: not one falling edge"
end
meas tran t_rise when v(out)=$&vh rise=1
meas tran t_fall when v(out)=$&vh fall=1
let tot_ns = (t_fall - t_rise)*1e9
let delay_ns = (t_rise - 50n)*1e9
print tot_ns delay_ns
.endc
.end
