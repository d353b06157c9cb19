acc_match: rest level of sabit_acc alone against its replica base
* The sign-off tool supplies models, corner, temperature, the cell netlist and {vdd}, {dvdd}.
* Figure: base_err_mv = |V(out) - V(base)| at rest, in mV, 2 us after the operating point;
* drift_mv: how far out moved from the operating point in that time.
.include $ROOT/build/netlist/sabit_bias.spice
.include $ROOT/build/netlist/sabit_comp.spice

* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}

* bias bus from sabit_bias on the 10 uA reference
iref avdd iref dc 10u
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias

* preamplifier output at its rest level (0.55 V at typ) through its output resistance (RL, 2.0 kOhm)
vpout pout_s 0 0.55
rpout pout_s pout 2.0k

xdut pout cin base vbp vbpc avdd avss sabit_acc

* comparator load: inn = cin, inp = vth held 50 mV above base through the threshold's 1 kOhm, so that
* it never switches; the kit buffer and 10 fF behind it
bvth vth_s 0 v = v(base) + 0.05
rvth vth_s vth 1k
xcmp vth cin cout vbp vbpc avdd avss sabit_comp
xbuf x cout dvdd 0 sg13g2_buf_2
cx x 0 10f

.control
set num_threads=1
op
let out_op = v(cin)
tran 10n 2u
let out_rest = -1
let base_rest = -1
meas tran out_rest find v(cin) at=2u
meas tran base_rest find v(base) at=2u
if out_rest < 0 or base_rest < 0
  echo acc_match: no rest level measured
  quit 1
end
let base_err_mv = 1000 * abs(out_rest - base_rest)
let drift_mv = 1000 * abs(out_rest - op1.out_op)
print out_rest base_rest base_err_mv drift_mv
quit 0
.endc
.end
