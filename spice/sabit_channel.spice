* sabit_channel: one SABIT timing channel (SPICE level above the xschem leaves).
* in    SiPM anode through its bond wire; the avalanche current flows into `in`
* vth   outside threshold voltage (through its source impedance), the comparator's when thr_ext is high
* out   logic output, rises when cin falls below the threshold; ToT = width of the pulse (TDC input)
* base  replica of the comparator-input baseline (sabit_acc), for setting vth = V(base) - half a photoelectron
* thr0..thr5  threshold code (thr0 the LSB), CMOS on avdd: vthc = V(rep) - code x ~1.25 mV
* thr_ext  high: the comparator's threshold is the vth pin; low: the threshold DAC (sabit_thr)
* vbp vbpc vbn vbnc  bias bus from sabit_bias (shared by eight channels later)
* avdd avss  analog supply; dvdd dvss  the output buffer's supply (DR-7: its switching current stays off avss)
.subckt sabit_channel in vth out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd avss dvdd dvss
* preamplifier: FVF with the Mf-Rf boost; pout falls by N RL i(in)
xpre in pout vbp vbpc vbn vbnc avdd avss sabit_preamp
* coupling: Cc and the diode Mb set cin at ~0.3 V whatever the preamplifier's offset
xacc pout cin base vbp vbpc avdd avss sabit_acc
* threshold: the vth pin or the DAC on a second baseline replica (rep) into vthc
xthr vth vthc rep thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd avss sabit_thr
* comparator: inp = vthc, inn = cin, so cout rises when cin falls below the threshold
xcmp vthc cin cout vbp vbpc avdd avss sabit_comp
* the kit's buffer stands for the TDC input, on its own supply pair
xbuf out cout dvdd dvss sg13g2_buf_2
.ends sabit_channel
