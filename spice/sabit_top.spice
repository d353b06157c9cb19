* sabit_top: bias, one channel and on-chip decoupling (SPICE level above the xschem leaves).
* Ports: in (SiPM), vth (threshold), iref (10 uA reference into the chip), out (to the TDC),
* base (baseline replica), thr0..thr5 (threshold code, thr0 the LSB), thr_ext (high: the threshold is vth;
* low: the DAC), avdd avss dvdd dvss.
* Decks include spice/sabit_channel.spice before this file.
.subckt sabit_top in vth iref out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext avdd avss dvdd dvss
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias
xch in vth out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd avss dvdd dvss sabit_channel
* decoupling: avdd-avss with its damper, dvdd-dvss (xschem/sabit_decap.sch)
xda avdd avss dvdd dvss sabit_decap
.ends sabit_top
