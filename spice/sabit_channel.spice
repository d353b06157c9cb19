* sabit_channel: one SABIT timing channel (SPICE level above the xschem leaves).
* in    SiPM anode through its bond wire; the avalanche current flows into `in`
* vth   comparator threshold (outside voltage, through its source impedance)
* out   logic output, rises when cin falls below vth; ToT = width of the pulse (TDC input)
* base  replica of the comparator-input baseline (sabit_acc), for setting vth = V(base) - half a photoelectron
* vbp vbpc vbn vbnc  bias bus from sabit_bias (shared by eight channels later)
* avdd avss  analog supply; dvdd dvss  the output buffer's supply (DR-7: its switching current stays off avss)
.subckt sabit_channel in vth out base vbp vbpc vbn vbnc avdd avss dvdd dvss
* preamplifier: FVF with the Mf-Rf boost; pout falls by N RL i(in)
xpre in pout vbp vbpc vbn vbnc avdd avss sabit_preamp
* coupling: Cc and the diode Mb set cin at ~0.3 V whatever the preamplifier's offset
xacc pout cin base vbp vbpc avdd avss sabit_acc
* comparator: inp = vth, inn = cin, so cout rises when cin falls below vth
xcmp vth cin cout vbp vbpc avdd avss sabit_comp
* the kit's buffer stands for the TDC input, on its own supply pair
xbuf out cout dvdd dvss sg13g2_buf_2
.ends sabit_channel
