v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_bias: cascoded mirrors from the 10 uA reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=iref}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vbp}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vbpc}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=avss}
T {Bias convention: an NMOS unit w=1u l=1u at vbn, or a PMOS unit w=2u l=1u at vbp, carries 10 uA;} -400 -360 0 0 0.2 0.2 {}
T {vbnc/vbpc are the cascode gates. No self-biased loop: the bench's 10 uA into iref sets every branch.} -400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Ri w=0.5e-6 l=2e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=vbnc}
T {~1.1 kOhm: separates the iref pin (pad, bench 10 MOhm) from the vbnc net; 11 mV drop, no effect} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rn w=0.5e-6 l=70e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=vbn}
T {rppd ~36 kOhm: carries exactly iref, so vbnc = vbn + 0.36 V; the cascode then holds a unit at Vds = 0.36 V - body effect (~0.3 V) = vdss + 60..140 mV at every corner; rppd for its low TC (rhigh drifts -20% hot)} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mnc1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 400 0 1 {name=l21 sig_type=std_logic lab=avss}
T {input cascode, one unit: with its gate at vbnc and drain at vbn (low-voltage cascode input) the input unit sees the same Vds as every copy} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mn1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l24 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 600 0 1 {name=l27 sig_type=std_logic lab=avss}
T {input unit w=1u l=1u at 10 uA: defines vbn (0.46-0.56 V over corners)} 90 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mp1 l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 1 {name=l33 sig_type=std_logic lab=avdd}
T {six PMOS units in parallel fingers at 60 uA (10 uA each): defines vbp; 6x the current lowers the shared line's impedance (1/gm ~3 kOhm) for eight channels} 1090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mpc1 l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 200 0 1 {name=l39 sig_type=std_logic lab=avdd}
T {PMOS cascode, six units, gate vbpc, drain at vbp: the vbp units sit at the same Vsd as every PMOS copy} 1090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mnsc l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 400 0 0 {name=l44 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 400 0 1 {name=l45 sig_type=std_logic lab=avss}
T {NMOS cascode of the 60 uA sink, 12 fingers (twice the sink): its drain vbp falls to 0.32 V at 1.08 V, where it is in triode (Vds ~50 mV); twice the width halves its on-resistance, so the sink node xs stays within 70 mV of xn (70 mV above it at 1.32 V, saturated, on its lower Vgs) and Mns1 within 3.5 % of 60 uA} 1090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mns1 l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l48 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 630 0 1 {name=l49 sig_type=std_logic lab=avss}
C {lab_pin.sym} 980 600 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 600 0 1 {name=l51 sig_type=std_logic lab=avss}
T {six NMOS units at vbn: 60 uA into the vbp diode} 1090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mpg l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2020 -30 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 0 0 0 {name=l56 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2020 0 0 1 {name=l57 sig_type=std_logic lab=avdd}
T {vbpc diode: l=8u (W/L 1/8 of a unit) drops about Vsg(unit) + 0.4 V, so vbpc sits 45-90 mV above avss (floor set by the kit: even vbpc = 0 leaves a unit short of vdss + 60 mV at 1.08 V); rises with the supply} 2090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l60 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2000 230 0 0 {name=l61 sig_type=std_logic lab=avss}
T {rppd ~10.5 kOhm: sinks the vbpc diode's 4-8 uA close to avss (no transistor sink fits below 0.1 V)} 2090 170 0 0 0.2 0.2 {}
