* sabit_top: bias, one channel and on-chip decoupling (SPICE level above the xschem leaves).
* Ports: in (SiPM), vth (threshold), iref (10 uA reference into the chip), out (to the TDC),
* base (baseline replica, for the threshold DAC), avdd avss dvdd dvss.
* Decks include spice/sabit_channel.spice before this file.
.subckt sabit_top in vth iref out base avdd avss dvdd dvss
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias
xch in vth out base vbp vbpc vbn vbnc avdd avss dvdd dvss sabit_channel
* decoupling on avdd-avss: 4 x 7.35 pF MIM (70 um x 70 um each, 1.5 fF/um^2): with the two avss wires and
* the avdd wire (1.5 nH) the supply loop resonates near 400 MHz, damped by the wires' and the channel's losses
xcda1 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xcda2 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xcda3 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xcda4 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
* decoupling on dvdd-dvss: 2 x 7.35 pF, supplies the buffer's edges locally
xcdd1 dvdd dvss cap_cmim w=70e-6 l=70e-6 m=1
xcdd2 dvdd dvss cap_cmim w=70e-6 l=70e-6 m=1
.ends sabit_top
