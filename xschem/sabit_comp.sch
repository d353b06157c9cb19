v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_comp: continuous-time comparator, out rises when inp > inn (cin falls below vth).} -200 -500 0 0 0.3 0.3 {}
T {Stage 1: PMOS pair M1/M2 (n-well on cs1), NMOS mirror load M3/M4 with diode M4b; tail MT from vbp via M9-M8-M12-M13.} -200 -475 0 0 0.3 0.3 {}
T {Stage 2: NMOS current-steering pair M5/M6 with constant tail M7, PMOS mirror M10/M11; supply current does not switch.} -200 -450 0 0 0.3 0.3 {}
T {vbpc is not used: a cascoded tail does not fit under the pair at slow_cold (1.08 V, V(cin) ~0.3 V); the port stays for the shared bias interface.} -200 -425 0 0 0.3 0.3 {}
T {Supply ~0.45 mA at typ: 260 uA stage 1, 100 uA stage 2, 20 uA bias.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -160 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -210 0 0 {name=p4 lab=vbp}
C {iopin.sym} -160 -180 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -160 -150 0 0 {name=p6 lab=avdd}
C {iopin.sym} -160 -120 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {one bias unit (2u/1u at vbp): 10 uA into M8} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 30 2 0 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 680 0 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 0 2 0 {name=l8 sig_type=std_logic lab=avss}
T {NMOS diode at 10 uA, low density: low vdsat for the M7 and M12 copies} 790 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M12 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 30 2 0 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 0 2 0 {name=l12 sig_type=std_logic lab=avss}
T {copy of M8: takes 10 uA out of the M13 diode} 1490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M13 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 2 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -30 2 0 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2080 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 0 2 0 {name=l16 sig_type=std_logic lab=avdd}
T {wide PMOS diode (10 uA, W/L 10): low-overdrive tail gate, the vbp unit's vdsat would not fit at slow_cold} 2190 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MT l=0.5u w=130u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l17 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 270 2 0 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=avdd}
T {first-stage tail: 26 x M13 = 260 uA; gm of the pair sets the delay} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 2 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 270 2 0 {name=l22 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 680 300 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 300 2 0 {name=l24 sig_type=std_logic lab=cs1}
T {pair, inn (cin) side: 20 um2 for offset (2.2 mV um), W/L 80 for gm, n-well on cs1, 8 fingers for ABBA/BAAB; C(inn) ~0.1 pF} 790 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 2 0 {name=l25 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 270 2 0 {name=l26 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1380 300 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 300 2 0 {name=l28 sig_type=std_logic lab=cs1}
T {pair, inp (vth) side on the mirror output; same as M1} 1490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M3 l=2.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 330 2 0 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2080 300 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 300 2 0 {name=l32 sig_type=std_logic lab=avss}
T {load diode: long (40 um2, 3.9 mV um), Vov ~0.3 V keeps gm_n below gm_p; 16 fingers of 1u} 2190 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=2.5u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 630 2 0 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=avss}
T {mirror output: 15 of 16 fingers of M3} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M4b l=2.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 2 0 {name=l37 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 630 2 0 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} 680 600 0 0 {name=l39 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 600 2 0 {name=l40 sig_type=std_logic lab=avss}
T {the 16th finger as a diode on o1: limits first-stage gain so o1 does not rail at rest} 790 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M5 l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 2 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 630 2 0 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 600 2 0 {name=l44 sig_type=std_logic lab=avss}
T {second stage (current steering), d1 side: small gate load on d1/o1; its offset is divided by the first-stage gain} 1490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M6 l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 2 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 630 2 0 {name=l46 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2080 600 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2120 600 2 0 {name=l48 sig_type=std_logic lab=avss}
T {second stage, o1 side: steers the tail away from out when cin falls below vth} 2190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l49 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 930 2 0 {name=l50 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 900 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 900 2 0 {name=l52 sig_type=std_logic lab=avss}
T {second-stage tail: 10 x M8 = 100 uA, constant whatever the output state (ground bounce, DR-7)} 90 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 2 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 870 2 0 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 900 0 0 {name=l55 sig_type=std_logic lab=d2}
C {lab_pin.sym} 720 900 2 0 {name=l56 sig_type=std_logic lab=avdd}
T {second-stage mirror diode: wide for low vdsat so out reaches avdd} 790 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M11 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 2 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 870 2 0 {name=l58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 900 0 0 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 900 2 0 {name=l60 sig_type=std_logic lab=avdd}
T {second-stage mirror output: pulls out to avdd} 1490 860 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cw_o1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 2 0 {name=l61 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 1330 2 0 {name=l62 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 40 1280 0 0 0.2 0.2 {}
C {capa.sym} 700 1300 0 0 {name=Cw_d1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1270 2 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 1330 2 0 {name=l64 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 740 1280 0 0 0.2 0.2 {}
C {capa.sym} 1400 1300 0 0 {name=Cw_d2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1270 2 0 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1400 1330 2 0 {name=l66 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 1440 1280 0 0 0.2 0.2 {}
C {capa.sym} 2100 1300 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1270 2 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 1330 2 0 {name=l68 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 2140 1280 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw_cs1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 2 0 {name=l69 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 0 1530 2 0 {name=l70 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 40 1480 0 0 0.2 0.2 {}
