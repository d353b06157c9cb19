* bias_out: the output currents of sabit_bias against its reference
* The sign-off tool supplies models, corner, temperature, the cell netlist and {vdd}.
* iref: 10 uA from avdd with 10 MOhm in parallel (benches/parts.inc), through the ammeter viref.
* Loads, one consumer unit on each output pair (bias convention: 10 uA per unit):
*   PMOS unit 2u/1u at vbp with its 2u/1u cascode at vbpc (sabit_acc Mr2, Ms2 and the
*   comparator's M9, M9b), drain at 0.3 V, the level of base and pb above avss;
*   NMOS unit 1u/1u at vbn with its 1u/1u cascode at vbnc (the bias convention's unit; sabit_preamp
*   MN4's fingers), drain at vdd - 0.6 V, the level of pd below avdd.
* Figures: ip_ua, in_ua, iref_ua; err_pct = largest |I_unit / (1 x I(iref)) - 1| in %.
.include $ROOT/benches/parts.inc

vavdd avdd 0 {vdd}
vavss avss 0 0

* reference
xiref avdd irefb iref_src
viref irefb iref 0

xdut iref vbp vbpc vbn vbnc avdd avss sabit_bias

* PMOS consumer unit
xmpu xpu vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmpc dpu vbpc xpu avdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vdp dpu 0 0.3
* NMOS consumer unit
xmnu xnu vbn avss avss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmnc dnu vbnc xnu avss sg13_lv_nmos w=1u l=1u ng=1 m=1
vdn dnu 0 {vdd - 0.6}

.control
set num_threads=1
op
let iref_ua = i(viref) * 1e6
let ip_ua = i(vdp) * 1e6
let in_ua = -i(vdn) * 1e6
let ep = abs(ip_ua / iref_ua - 1) * 100
let en = abs(in_ua / iref_ua - 1) * 100
let err_pct = ep
if en > ep
  let err_pct = en
end
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
print iref_ua ip_ua in_ua err_pct
print vbp_v vbpc_v vbn_v vbnc_v
quit 0
.endc
.end
