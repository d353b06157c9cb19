* recovery: a 1-pe event after a large one, at swept spacings: does it give its own pulse, and its ToT
* The threshold is set at half a photoelectron below the baseline replica `base`, from a 1-pe pre-run as in
* the train. Then a lone 1-pe event at 20 ns (rec_lone.txt), and runs with a large event of nbig photoelectrons
* at 20 ns and one photoelectron sp ns after it (rec_NBIG_SP), each to 60 ns after the 1-pe event:
* nbig = 20 (a small scintillation event) at sp = 30 to 80 ns, and nbig = 200 (the preamplifier's output
* clipped for ~40 ns) at sp = 50 to 120 ns; sp = 200 ns for the ToT after each. meas/recovery.tcl reads the
* runs (their spacings listed again in signoff/sabit.toml's post line): space_NBIGpe_ns, the least spacing from
* which every larger one gives the 1-pe event its own pulse, and tot_err_NBIGpe_pct, its ToT at 200 ns against
* the lone 1-pe ToT. Each run file also holds cin and vth (the datasheet's recovery plot). A failed
* pre-run stops the run with an error.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.param npre=1 nbig=20 sp=60
bsipm 0 a i = {sipm_i0} * ( npre*f1(time,20n) + (1-npre)*( nbig*f1(time,20n) + f1(time,20n+sp*1n) ) )
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* pre-run: one photoelectron at 20 ns
tran 20p 150n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=150n
let pk = cin_rest - cin_min
if pk < 1m
  echo "Error: recovery: the 1-pe pre-run gave no peak at cin"
end
let vthv = base_rest - pk/2
let pkmv = pk*1000
let vthmv = vthv*1000
print pkmv vthmv
set vthval = "$&vthv"
* the lone 1-pe event, threshold set
alterparam nbig = 0
alterparam sp = -1e6
reset
alter vvth dc = $vthval
tran 40p 90n
wrdata rec_lone.txt v(out) v(xdut.xch.cin) v(xdut.xch.vthc)
* after 20 pe
alterparam npre = 0
alterparam nbig = 20
foreach s 30 35 40 45 50 55 60 70 80 200
  alterparam sp = $s
  reset
  alter vvth dc = $vthval
  let tstop = (80 + $s)*1n
  tran 40p $&tstop
  wrdata rec_20_$s v(out) v(xdut.xch.cin) v(xdut.xch.vthc)
end
* after a clipped 200 pe
alterparam nbig = 200
foreach s 50 60 70 80 90 100 120 200
  alterparam sp = $s
  reset
  alter vvth dc = $vthval
  let tstop = (80 + $s)*1n
  tran 40p $&tstop
  wrdata rec_200_$s v(out) v(xdut.xch.cin) v(xdut.xch.vthc)
end
.endc
.end
