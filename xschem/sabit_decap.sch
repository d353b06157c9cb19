v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_decap: on-chip decoupling of avdd-avss with its damper, and of dvdd-dvss} 0 -400 0 0 0.4 0.4 {}
T {The MIM alone on the avdd wire and the two avss wires (2.25 nH in all) is a tank: 29.4 pF, 600 MHz, Z0 = sqrt(L/C) ~ 9 ohm, Q ~ 40;} 0 -360 0 0 0.2 0.2 {}
T {any current of the channel that follows avdd-avss closes a loop through it. A series R near Z0 with twice the MIM across the same pins absorbs the ring:} 0 -340 0 0 0.2 0.2 {}
T {the decoupling MIM alone rings for ~20 ns, with the damper ~1 ns; after a 20-pe event the ring is under 1 uV before the output pulse ends (settle bench).} 0 -320 0 0 0.2 0.2 {}
T {No estimated wire loads: the rails' own wiring adds a few fF to 29.4 pF and 58.8 pF.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=avss}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=dvss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ca1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Ca2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Ca3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Ca4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=avss}
T {decoupling: 4 x 7.35 pF MIM (70 x 70 um each, 1.5 fF/um^2), 29.4 pF} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rd w=40e-6 l=1.2e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=dm}
T {damper R: rppd 40 um wide, 1.2 um long, 0.03 squares: 9.6 ohm (8.8 bcs, 10.3 wcs) with its heads, ~Z0} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cd1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l11 sig_type=std_logic lab=dm}
C {lab_pin.sym} 0 630 0 0 {name=l12 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cd2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l13 sig_type=std_logic lab=dm}
C {lab_pin.sym} 200 630 0 0 {name=l14 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=Cd3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l15 sig_type=std_logic lab=dm}
C {lab_pin.sym} 400 630 0 0 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Cd4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l17 sig_type=std_logic lab=dm}
C {lab_pin.sym} 600 630 0 0 {name=l18 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cd5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l19 sig_type=std_logic lab=dm}
C {lab_pin.sym} 800 630 0 0 {name=l20 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Cd6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l21 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1000 630 0 0 {name=l22 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cd7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l23 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1200 630 0 0 {name=l24 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=Cd8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l25 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1400 630 0 0 {name=l26 sig_type=std_logic lab=avss}
T {damper C: 8 x 7.35 pF MIM, 58.8 pF (twice the decoupling), 8 x 70 x 70 um = 39,200 um^2} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Cdd1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l27 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 0 930 0 0 {name=l28 sig_type=std_logic lab=dvss}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=Cdd2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l29 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 200 930 0 0 {name=l30 sig_type=std_logic lab=dvss}
T {decoupling on dvdd-dvss: 2 x 7.35 pF MIM, supplies the output buffer's edges locally} 0 960 0 0 0.2 0.2 {}
