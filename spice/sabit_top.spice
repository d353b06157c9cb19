* sabit_top: bias, one channel and on-chip decoupling (SPICE level above the xschem leaves).
* Ports: in (SiPM), vth (threshold), iref (10 uA reference into the chip), out (to the TDC),
* base (baseline replica, for the threshold DAC), avdd avss dvdd dvss.
* Decks include spice/sabit_channel.spice before this file.
.subckt sabit_top in vth iref out base avdd avss dvdd dvss
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias
xch in vth out base vbp vbpc vbn vbnc avdd avss dvdd dvss sabit_channel
xda avdd avss sabit_decap
* decoupling on dvdd-dvss: 2 x 7.35 pF, supplies the buffer's edges locally
xcdd1 dvdd dvss cap_cmim w=70e-6 l=70e-6 m=1
xcdd2 dvdd dvss cap_cmim w=70e-6 l=70e-6 m=1
.ends sabit_top
*
* sabit_decap: damped decoupling of avdd-avss (its own subcircuit so that benches can measure it alone).
* The MIM alone on the avdd wire and the two avss wires (2.25 nH in all) is a tank: 29.4 pF, 600 MHz,
* Z0 = sqrt(L/C) ~ 9 ohm, Q ~ 40; any current of the channel that follows avdd-avss closes a loop through
* it. A series R near Z0 with twice the MIM across the same pins absorbs the ring: the decoupling MIM
* alone rings for ~20 ns, with the damper ~1 ns: after a 20-pe event the ring is under 1 uV before the
* output pulse ends (the settle bench).
.subckt sabit_decap avdd avss
* decoupling: 4 x 7.35 pF MIM (70 um x 70 um each, 1.5 fF/um^2), 29.4 pF
xc1 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xc2 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xc3 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
xc4 avdd avss cap_cmim w=70e-6 l=70e-6 m=1
* damper R: rppd 40 um wide, 1.2 um long, 0.03 squares: 9.6 ohm (8.8 bcs, 10.3 wcs) with its heads, ~Z0
xrd avdd dm avss rppd w=40e-6 l=1.2e-6 m=1 b=0
* damper C: 8 x 7.35 pF MIM, 58.8 pF (twice the decoupling), 8 x 70 um x 70 um = 39200 um^2
xcd1 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd2 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd3 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd4 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd5 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd6 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd7 dm avss cap_cmim w=70e-6 l=70e-6 m=1
xcd8 dm avss cap_cmim w=70e-6 l=70e-6 m=1
.ends sabit_decap
