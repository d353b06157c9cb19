v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_thr: threshold DAC on a second replica of the baseline} 0 -700 0 0 0.4 0.4 {}
T {vthc = V(rep) - code x LSB (thr_ext low) or the vth pin (thr_ext high). rep: Mbr's twin on its own source, so base stays unloaded.} 0 -660 0 0 0.2 0.2 {}
T {Six binary sinks of 2^k units steer through Rd (code bit high) or straight into rep (low): rep always gives the same 63 units, and a twin of the sinks' reference source gives them back,} 0 -640 0 0 0.2 0.2 {}
T {so the replica diode carries Mbr's current at every code. The sinks mirror a PMOS unit (Mi1) locally, not vbn, so that they track the source that gives their current back (Mc1).} 0 -620 0 0 0.2 0.2 {}
T {vbn and vbnc: not used (the interface is fixed for the bias bus).} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mr1 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {replica source: Mr1 of sabit_acc, ~4.7 uA at vbp} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mr2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {its cascode, Mr2's twin} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mbr l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 430 0 1 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=avss}
T {replica diode: Mbr's twin, W/L 6 near weak inversion; rep = V(base) when it carries Mbr's current} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cr model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l13 sig_type=std_logic lab=rep}
C {lab_pin.sym} 0 630 0 0 {name=l14 sig_type=std_logic lab=avss}
T {0.15 pF on rep, Cb's twin} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mc1 l=2.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l15 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1020 -30 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=avdd}
T {gives rep back the sinks' current: one 0.5u finger, ~1.4 uA at vbp, Mi1's twin} 1090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mc2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l19 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1020 170 0 1 {name=l20 sig_type=std_logic lab=xc}
C {lab_pin.sym} 980 200 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 200 0 1 {name=l22 sig_type=std_logic lab=avdd}
T {cascode: Mc1 and Mi1 at the same Vsd whatever their drains} 1090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mi1 l=2.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l23 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1020 370 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 400 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 400 0 1 {name=l26 sig_type=std_logic lab=avdd}
T {the sinks' reference, ~1.4 uA = 63 units} 1090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mi2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l27 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 570 0 1 {name=l28 sig_type=std_logic lab=xi}
C {lab_pin.sym} 980 600 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 600 0 1 {name=l30 sig_type=std_logic lab=avdd}
T {cascode, Mc2's twin} 1090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mnd l=16u w=31.5u ng=63 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l31 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 830 0 1 {name=l32 sig_type=std_logic lab=avss}
C {lab_pin.sym} 980 800 0 0 {name=l33 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1020 800 0 1 {name=l34 sig_type=std_logic lab=avss}
T {63 sink units as a diode: nd sits near V(rep) (unit density ~0.7 uA/sq, Mbr's), so the sinks copy it at the same Vds} 1090 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mu0 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l35 sig_type=std_logic lab=s0}
C {lab_pin.sym} 2020 30 0 1 {name=l36 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 0 0 0 {name=l37 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 0 0 1 {name=l38 sig_type=std_logic lab=avss}
T {sink of bit 0, 1 unit (0.5u/16u, ~22 nA each): l=16u, since a unit's current moves ~2% per 40 mV of Vds (DIBL)} 2090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Md0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l39 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 230 0 1 {name=l40 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1980 200 0 0 {name=l41 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2020 200 0 1 {name=l42 sig_type=std_logic lab=avss}
T {to Rd when thr0 is high: on at Vgs ~0.9 V, off at Vgs < 0 (gate at avss, source ~0.2 V)} 2090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l43 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2020 430 0 1 {name=l44 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1980 400 0 0 {name=l45 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 400 0 1 {name=l46 sig_type=std_logic lab=avss}
T {straight to rep when thr0 is low: rep's current does not change with the code} 2090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Mip0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l47 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 570 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 600 0 0 {name=l49 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 2020 600 0 1 {name=l50 sig_type=std_logic lab=avdd}
T {inverter on the pin: small, static, one gate load on thr0} 2090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=Min0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l51 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 780 0 1 {name=l52 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 750 0 0 {name=l53 sig_type=std_logic lab=thr0}
C {lab_pin.sym} 2020 750 0 1 {name=l54 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=Mjp0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l55 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2520 570 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 600 0 0 {name=l57 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2520 600 0 1 {name=l58 sig_type=std_logic lab=avdd}
T {second inverter: both switch gates driven inside} 2590 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=Mjn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 720 0 1 {name=l59 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2520 780 0 1 {name=l60 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2480 750 0 0 {name=l61 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2520 750 0 1 {name=l62 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Mu1 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3020 30 0 1 {name=l64 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2980 0 0 0 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3020 0 0 1 {name=l66 sig_type=std_logic lab=avss}
T {sink of bit 1, 2 units} 3090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l67 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 3020 230 0 1 {name=l68 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2980 200 0 0 {name=l69 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3020 200 0 1 {name=l70 sig_type=std_logic lab=avss}
T {to Rd, thr1 high} 3090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=Mp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l71 sig_type=std_logic lab=rep}
C {lab_pin.sym} 3020 430 0 1 {name=l72 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2980 400 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3020 400 0 1 {name=l74 sig_type=std_logic lab=avss}
T {to rep, thr1 low} 3090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=Mip1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l75 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3020 570 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2980 600 0 0 {name=l77 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 3020 600 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=Min1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3020 780 0 1 {name=l80 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2980 750 0 0 {name=l81 sig_type=std_logic lab=thr1}
C {lab_pin.sym} 3020 750 0 1 {name=l82 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=Mjp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 630 0 1 {name=l83 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3520 570 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3480 600 0 0 {name=l85 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3520 600 0 1 {name=l86 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 750 0 0 {name=Mjn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 720 0 1 {name=l87 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3520 780 0 1 {name=l88 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3480 750 0 0 {name=l89 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3520 750 0 1 {name=l90 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=Mu2 l=16u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l91 sig_type=std_logic lab=s2}
C {lab_pin.sym} 4020 30 0 1 {name=l92 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3980 0 0 0 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4020 0 0 1 {name=l94 sig_type=std_logic lab=avss}
T {sink of bit 2, 4 units} 4090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l95 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 4020 230 0 1 {name=l96 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3980 200 0 0 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 4020 200 0 1 {name=l98 sig_type=std_logic lab=avss}
T {to Rd, thr2 high} 4090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=Mp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l99 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4020 430 0 1 {name=l100 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3980 400 0 0 {name=l101 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4020 400 0 1 {name=l102 sig_type=std_logic lab=avss}
T {to rep, thr2 low} 4090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=Mip2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4020 570 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3980 600 0 0 {name=l105 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 4020 600 0 1 {name=l106 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 750 0 0 {name=Min2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 720 0 1 {name=l107 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4020 780 0 1 {name=l108 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3980 750 0 0 {name=l109 sig_type=std_logic lab=thr2}
C {lab_pin.sym} 4020 750 0 1 {name=l110 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 600 0 0 {name=Mjp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 630 0 1 {name=l111 sig_type=std_logic lab=t2}
C {lab_pin.sym} 4520 570 0 1 {name=l112 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4480 600 0 0 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4520 600 0 1 {name=l114 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 750 0 0 {name=Mjn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 720 0 1 {name=l115 sig_type=std_logic lab=t2}
C {lab_pin.sym} 4520 780 0 1 {name=l116 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4480 750 0 0 {name=l117 sig_type=std_logic lab=n2}
C {lab_pin.sym} 4520 750 0 1 {name=l118 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Mu3 l=16u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l119 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2020 1030 0 1 {name=l120 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1000 0 0 {name=l121 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2020 1000 0 1 {name=l122 sig_type=std_logic lab=avss}
T {sink of bit 3, 8 units} 2090 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Md3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l123 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 2020 1230 0 1 {name=l124 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1980 1200 0 0 {name=l125 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2020 1200 0 1 {name=l126 sig_type=std_logic lab=avss}
T {to Rd, thr3 high} 2090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=Mp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l127 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2020 1430 0 1 {name=l128 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1980 1400 0 0 {name=l129 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 1400 0 1 {name=l130 sig_type=std_logic lab=avss}
T {to rep, thr3 low} 2090 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=Mip3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l131 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 1570 0 1 {name=l132 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l133 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 2020 1600 0 1 {name=l134 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1750 0 0 {name=Min3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l135 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 1780 0 1 {name=l136 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1750 0 0 {name=l137 sig_type=std_logic lab=thr3}
C {lab_pin.sym} 2020 1750 0 1 {name=l138 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=Mjp3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 1 {name=l139 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2520 1570 0 1 {name=l140 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 1600 0 0 {name=l141 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2520 1600 0 1 {name=l142 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1750 0 0 {name=Mjn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1720 0 1 {name=l143 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2520 1780 0 1 {name=l144 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2480 1750 0 0 {name=l145 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2520 1750 0 1 {name=l146 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=Mu4 l=16u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l147 sig_type=std_logic lab=s4}
C {lab_pin.sym} 3020 1030 0 1 {name=l148 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2980 1000 0 0 {name=l149 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3020 1000 0 1 {name=l150 sig_type=std_logic lab=avss}
T {sink of bit 4, 16 units} 3090 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=Md4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l151 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 3020 1230 0 1 {name=l152 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2980 1200 0 0 {name=l153 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3020 1200 0 1 {name=l154 sig_type=std_logic lab=avss}
T {to Rd, thr4 high} 3090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=Mp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l155 sig_type=std_logic lab=rep}
C {lab_pin.sym} 3020 1430 0 1 {name=l156 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2980 1400 0 0 {name=l157 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3020 1400 0 1 {name=l158 sig_type=std_logic lab=avss}
T {to rep, thr4 low} 3090 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=Mip4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 1 {name=l159 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3020 1570 0 1 {name=l160 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2980 1600 0 0 {name=l161 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 3020 1600 0 1 {name=l162 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1750 0 0 {name=Min4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1720 0 1 {name=l163 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3020 1780 0 1 {name=l164 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2980 1750 0 0 {name=l165 sig_type=std_logic lab=thr4}
C {lab_pin.sym} 3020 1750 0 1 {name=l166 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1600 0 0 {name=Mjp4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1630 0 1 {name=l167 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3520 1570 0 1 {name=l168 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3480 1600 0 0 {name=l169 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3520 1600 0 1 {name=l170 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1750 0 0 {name=Mjn4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1720 0 1 {name=l171 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3520 1780 0 1 {name=l172 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3480 1750 0 0 {name=l173 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3520 1750 0 1 {name=l174 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=Mu5 l=16u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l175 sig_type=std_logic lab=s5}
C {lab_pin.sym} 4020 1030 0 1 {name=l176 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3980 1000 0 0 {name=l177 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4020 1000 0 1 {name=l178 sig_type=std_logic lab=avss}
T {sink of bit 5, 32 units} 4090 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=Md5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l179 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 4020 1230 0 1 {name=l180 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3980 1200 0 0 {name=l181 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4020 1200 0 1 {name=l182 sig_type=std_logic lab=avss}
T {to Rd, thr5 high} 4090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1400 0 0 {name=Mp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 1 {name=l183 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4020 1430 0 1 {name=l184 sig_type=std_logic lab=s5}
C {lab_pin.sym} 3980 1400 0 0 {name=l185 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4020 1400 0 1 {name=l186 sig_type=std_logic lab=avss}
T {to rep, thr5 low} 4090 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1600 0 0 {name=Mip5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1630 0 1 {name=l187 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4020 1570 0 1 {name=l188 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3980 1600 0 0 {name=l189 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 4020 1600 0 1 {name=l190 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1750 0 0 {name=Min5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1720 0 1 {name=l191 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4020 1780 0 1 {name=l192 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3980 1750 0 0 {name=l193 sig_type=std_logic lab=thr5}
C {lab_pin.sym} 4020 1750 0 1 {name=l194 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1600 0 0 {name=Mjp5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1630 0 1 {name=l195 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4520 1570 0 1 {name=l196 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4480 1600 0 0 {name=l197 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4520 1600 0 1 {name=l198 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1750 0 0 {name=Mjn5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1720 0 1 {name=l199 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4520 1780 0 1 {name=l200 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4480 1750 0 0 {name=l201 sig_type=std_logic lab=n5}
C {lab_pin.sym} 4520 1750 0 1 {name=l202 sig_type=std_logic lab=avss}
C {sg13g2_pr/rppd.sym} 5000 0 0 0 {name=Rd w=0.5e-6 l=116e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 -30 0 0 {name=l203 sig_type=std_logic lab=rep}
C {lab_pin.sym} 5000 30 0 0 {name=l204 sig_type=std_logic lab=vdac}
T {Rd ~59 kOhm (rppd, 232 sq, low TC): LSB = Rd x unit ~1.25 mV at typ; 63 units ~79 mV below rep} 5040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 400 0 0 {name=Mep l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 430 0 1 {name=l205 sig_type=std_logic lab=en}
C {lab_pin.sym} 5020 370 0 1 {name=l206 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4980 400 0 0 {name=l207 sig_type=std_logic lab=thr_ext}
C {lab_pin.sym} 5020 400 0 1 {name=l208 sig_type=std_logic lab=avdd}
T {thr_ext inverted} 5090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 550 0 0 {name=Men l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 520 0 1 {name=l209 sig_type=std_logic lab=en}
C {lab_pin.sym} 5020 580 0 1 {name=l210 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4980 550 0 0 {name=l211 sig_type=std_logic lab=thr_ext}
C {lab_pin.sym} 5020 550 0 1 {name=l212 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 400 0 0 {name=Mfp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 430 0 1 {name=l213 sig_type=std_logic lab=ep}
C {lab_pin.sym} 5520 370 0 1 {name=l214 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5480 400 0 0 {name=l215 sig_type=std_logic lab=en}
C {lab_pin.sym} 5520 400 0 1 {name=l216 sig_type=std_logic lab=avdd}
T {and again} 5590 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 550 0 0 {name=Mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 520 0 1 {name=l217 sig_type=std_logic lab=ep}
C {lab_pin.sym} 5520 580 0 1 {name=l218 sig_type=std_logic lab=avss}
C {lab_pin.sym} 5480 550 0 0 {name=l219 sig_type=std_logic lab=en}
C {lab_pin.sym} 5520 550 0 1 {name=l220 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 800 0 0 {name=Mxn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 770 0 1 {name=l221 sig_type=std_logic lab=vthc}
C {lab_pin.sym} 5020 830 0 1 {name=l222 sig_type=std_logic lab=vth}
C {lab_pin.sym} 4980 800 0 0 {name=l223 sig_type=std_logic lab=ep}
C {lab_pin.sym} 5020 800 0 1 {name=l224 sig_type=std_logic lab=avss}
T {thr_ext high: the vth pin to vthc, a full transmission gate, since a bench may set vth anywhere; ~0.3 kOhm beside the pin's source} 5090 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1000 0 0 {name=Mxp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1030 0 1 {name=l225 sig_type=std_logic lab=vthc}
C {lab_pin.sym} 5020 970 0 1 {name=l226 sig_type=std_logic lab=vth}
C {lab_pin.sym} 4980 1000 0 0 {name=l227 sig_type=std_logic lab=en}
C {lab_pin.sym} 5020 1000 0 1 {name=l228 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1200 0 0 {name=Mdn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1170 0 1 {name=l229 sig_type=std_logic lab=vthc}
C {lab_pin.sym} 5020 1230 0 1 {name=l230 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 4980 1200 0 0 {name=l231 sig_type=std_logic lab=en}
C {lab_pin.sym} 5020 1200 0 1 {name=l232 sig_type=std_logic lab=avss}
T {thr_ext low: the DAC to vthc; NMOS alone, vdac stays below 0.35 V} 5090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 1400 0 0 {name=Cf model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 1370 0 0 {name=l233 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 5000 1430 0 0 {name=l234 sig_type=std_logic lab=avss}
T {Cf ~2.9 pF on vdac (at 1.95 pF the noise was 99 uV at code 63, typ): Rd's and the sources' noise at the comparator input <= 0.1 mV rms, 10 kHz - 10 GHz (kT/Cf and q x range / 2Cf from the sinks, benches/thr.sp); behind Mdn (~0.4 kOhm, ~20 ps with the pair's gate) it takes the pair's kick; in thr_ext high it is off vthc, so the vth pin sees what it saw before the DAC} 5040 1390 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vth}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vthc}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=rep}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=thr0}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=thr1}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=thr2}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=thr3}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=thr4}
C {iopin.sym} -400 20 0 0 {name=p8 lab=thr5}
C {iopin.sym} -400 60 0 0 {name=p9 lab=thr_ext}
C {iopin.sym} -400 100 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 140 0 0 {name=p11 lab=vbpc}
C {iopin.sym} -400 180 0 0 {name=p12 lab=vbn}
C {iopin.sym} -400 220 0 0 {name=p13 lab=vbnc}
C {iopin.sym} -400 260 0 0 {name=p14 lab=avdd}
C {iopin.sym} -400 300 0 0 {name=p15 lab=avss}
