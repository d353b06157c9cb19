* model_acc: the coupling and shaping, pout -> cin, with the comparator as cin's load. Run by
* benches/model.tcl with the corner's header and cells in front.
* sabit_bias from 10 uA; pout driven by a source (its DC does not reach pb through Cc): the model takes
* v(pout) from model_tia.sp, where the whole channel loads pout, so the two transfers multiply; the comparator's
* threshold through its 1 kOhm, its output into the kit's buffer as in the channel.
* AC, 100 kHz to 2 GHz, v(cin) and v(pb) against v(pout): at rest (threshold half a photoelectron below,
* model_acc_ac_rest.txt) and with the threshold at cin + vd for vd = -100, -50, -20, -7.5, 7.5, 20, 50, 100 mV
* (model_acc_ac_VD, VD as written in the loop): the pair's input capacitance against its state.
* DC: the baseline restorer's current against pb's voltage: a source on pb (through 1 TOhm in the AC runs,
* 1 mOhm in the sweep) from 0 to 0.6 V takes the pull-up's current less the pull-down's, with the restorer's
* pair and gain stage answering as at DC (model_mb_dc.txt).
.include $ROOT/benches/parts.inc
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xir avdd iref iref_src
xbias iref vbp vbpc vbn vbnc avdd 0 sabit_bias
vpo pout 0 dc 0.6 ac 1
xacc pout cin base vbp vbpc avdd 0 sabit_acc
vvth vth_b 0 0.25
rvth vth_b vth 1k
xcmp vth cin cout vbp vbpc avdd 0 sabit_comp
xbuf out cout dvdd 0 sg13g2_buf_2
xtdc tdc out dvdd 0 sg13g2_buf_1
cout out 0 10f
vpbs pbsrc 0 0.25
rpbs pbsrc xacc.pb 1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cin_op = v(cin)
set cinval = "$&cin_op"
print cin_op
let vt = cin_op - 7.5m
alter vvth dc = $&vt
op
ac dec 20 100k 2g
wrdata model_acc_ac_rest.txt v(cin) v(xacc.pb)
foreach vd -100m -50m -20m -7.5m 7.5m 20m 50m 100m
  let vt = $cinval + $vd
  alter vvth dc = $&vt
  op
  ac dec 20 100k 2g
  wrdata model_acc_ac_$vd v(cin) v(xacc.pb)
end
* pb on a source
alter rpbs 1e-3
dc vpbs 0 0.6 1m
wrdata model_mb_dc.txt i(vpbs)
.endc
.end
