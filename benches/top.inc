* SABIT top-level bench frame: sabit_top on a board. Included by the channel benches.
* Board supplies reach the chip through bond wires (one on avdd, dvdd, dvss, two on avss; DR-7);
* the SiPM (added by each bench) returns to board ground (0); the reference current comes through iref_src; the threshold
* through 1 kOhm from the bench source vvth; the output drives one sg13g2_buf_1 and 10 fF (the TDC).
* The threshold pins: benches/thr_pins.inc (thr_ext_hi = 1, the bench voltage, unless a bench alters it).
.include $ROOT/spice/sabit_channel.spice
.include $ROOT/spice/sabit_top.spice
vavdd avdd_b 0 {vdd}
vdvdd dvdd_b 0 {dvdd}
xsw avdd_b avdd dvdd_b dvdd avss dvss 0 supply_wires
xir avdd_b iref iref_src
vvth vth_b 0 0.3
rvth vth_b vth 1k
* the drawn input path inside sabit_preamp, from the pad to Mf's gates (metal, vias, contacts; wcs, from
* the drawn squares and vias: layout/sabit_preamp.tcl, R2-4), in series here at every corner, since the
* extraction is capacitance only; g1 (2.7 ohm) and Mf's source line (0.2 ohm) are left out (doc/design-notes.md)
.param r_inpath = 1.04
rinpath in in_core {r_inpath}
xdut in_core vth iref out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext avdd avss dvdd dvss sabit_top
.include $ROOT/benches/thr_pins.inc
xtdc tdc out dvdd dvss sg13g2_buf_1
cout out dvss 10f
