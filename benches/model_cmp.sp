* model_cmp: the comparator and the kit's buffer, its DC transfer and its delay against overdrive.
* Run by benches/model.tcl, which fills in @VCM@ (cin's rest), @VTH@ (the model's threshold), @RSH@ (the
* shaping resistor, as fitted from model_acc.sp) and @PWL@ (the model's own Mb node pb for 1, 2 and 4
* photoelectrons), with the corner's header and cells in front.
* sabit_bias from 10 uA; inp at the threshold through 1 kOhm; inn (cin) fed as in the channel, from pb
* through Rsh, so that the pair's input capacitance shapes cin and its kick moves cin as it does there
* (pb sits on Cc into the preamplifier's ~1 kOhm output, about 1.5 kOhm at 100 MHz against Rsh's
* 10 kOhm, and is driven here);
* cout into sg13g2_buf_2, whose output drives sg13g2_buf_1 and 10 fF as in sabit_top's bench frame.
* DC: cout and out against cin, 80 mV either side of the threshold (model_cmp_dc.txt).
* Transient: the pulses (model_cmp_tran.txt).
.include $ROOT/benches/parts.inc
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xir avdd iref iref_src
xbias iref vbp vbpc vbn vbnc avdd 0 sabit_bias
vvth vth_b 0 @VTH@
rvth vth_b vth 1k
rsh pb cin @RSH@
vin pb 0 dc @VCM@ pwl(
@PWL@
+ )
xcmp vth cin cout vbp vbpc avdd 0 sabit_comp
xbuf out cout dvdd 0 sg13g2_buf_2
xtdc tdc out dvdd 0 sg13g2_buf_1
cout out 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin @VLO@ @VHI@ 0.1m
wrdata model_cmp_dc.txt v(cout) v(out)
tran 80p @TSTOP@
wrdata model_cmp_tran.txt v(cout) v(out)
.endc
.end
