v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_comp: continuous-time comparator, out rises when inp > inn (cin falls below vth).} -200 -600 0 0 0.3 0.3 {}
T {PMOS pair M1/M2 (n-well on cs1) on two NMOS diode loads M3/M4: the pair drains hold still, so little charge kicks back into inp and inn.} -200 -575 0 0 0.3 0.3 {}
T {M5/M6 copy the two currents at 2x; M10/M11 turn the inn-side copy around: out is the difference of two currents (symmetrical OTA).} -200 -550 0 0 0.3 0.3 {}
T {Cascodes M5c/M6c and M10c/M11c hold the mirror drains f1 = f2 and s10 = s11 at every corner: no systematic offset from e1 (avdd - Vsg) against the trip at dvdd/2.} -200 -525 0 0 0.3 0.3 {}
T {Cascode gates come from their own 10 uA branches (M9, M12b): the output swing moves vnc and vpc, never nb or pb, so the tail does not kick.} -200 -500 0 0 0.3 0.3 {}
T {vbpc is not used: a cascoded tail does not fit under the pair at slow_cold (1.08 V, V(cin) ~0.3 V); the port stays for the shared bias interface.} -200 -475 0 0 0.3 0.3 {}
T {Supply ~0.42 mA at typ: 40 uA bias, ~120 uA tail, and the M5 and out branches at twice the pair currents.} -200 -450 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -160 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -210 0 0 {name=p4 lab=vbp}
C {iopin.sym} -160 -180 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -160 -150 0 0 {name=p6 lab=avdd}
C {iopin.sym} -160 -120 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9b l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {bias unit (2u/1u at vbp): 10 uA into M8} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 30 2 0 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 680 0 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 0 2 0 {name=l8 sig_type=std_logic lab=avss}
T {NMOS diode at 10 uA; nb carries no cascode gate, so no output swing reaches the tail} 790 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M12 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 30 2 0 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 0 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 0 2 0 {name=l12 sig_type=std_logic lab=avss}
T {copy of M8: 10 uA out of the M13 diode} 1490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M13 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 30 2 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2080 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 0 2 0 {name=l16 sig_type=std_logic lab=avdd}
T {PMOS diode, 10 uA at W/L 10: low-overdrive tail gate} 2190 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MT l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 330 2 0 {name=l18 sig_type=std_logic lab=cs1}
C {lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=avdd}
T {tail: 10 x M13, ~120 uA at typ; headroom: avdd - V(cin) - Vsg(pair) >= vdsat at slow_cold} 90 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M1 l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 2 0 {name=l21 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 720 330 2 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 300 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 300 2 0 {name=l24 sig_type=std_logic lab=cs1}
T {pair, inn (cin) side: W/L 240 in weak inversion; 60 um2 for offset; n-well on cs1; fingers for ABBA/BAAB; input ~0.28 pF at typ} 790 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M2 l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 2 0 {name=l25 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1420 330 2 0 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 300 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 300 2 0 {name=l28 sig_type=std_logic lab=cs1}
T {pair, inp (vth) side; same as M1} 1490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 330 2 0 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2080 300 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 300 2 0 {name=l32 sig_type=std_logic lab=avss}
T {load diode, d1 side: its drain never swings (kick); L 1 um for matching} 2190 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 630 2 0 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=avss}
T {load diode, d2 side; same as M3} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M5 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 2 0 {name=l37 sig_type=std_logic lab=f1}
C {lab_pin.sym} 720 630 2 0 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} 680 600 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 600 2 0 {name=l40 sig_type=std_logic lab=avss}
T {2 x M3: copies the inn-side current into the M10 mirror} 790 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M6 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 2 0 {name=l41 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1420 630 2 0 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 600 2 0 {name=l44 sig_type=std_logic lab=avss}
T {2 x M4: sinks the inp-side current from out} 1490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M5c l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 2 0 {name=l45 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2120 630 2 0 {name=l46 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2080 600 0 0 {name=l47 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2120 600 2 0 {name=l48 sig_type=std_logic lab=avss}
T {cascode: holds f1 at vnc - Vgs, equal to f2, whatever e1 does} 2190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M6c l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 930 2 0 {name=l50 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 900 0 0 {name=l51 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 20 900 2 0 {name=l52 sig_type=std_logic lab=avss}
T {cascode: holds f2 at the same voltage as f1} 90 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 2 0 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 720 930 2 0 {name=l54 sig_type=std_logic lab=s10}
C {lab_pin.sym} 680 900 0 0 {name=l55 sig_type=std_logic lab=e1}
C {lab_pin.sym} 720 900 2 0 {name=l56 sig_type=std_logic lab=avdd}
T {output mirror, gate on e1 (low-voltage cascode mirror)} 790 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M10c l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 2 0 {name=l57 sig_type=std_logic lab=s10}
C {lab_pin.sym} 1420 930 2 0 {name=l58 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1380 900 0 0 {name=l59 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1420 900 2 0 {name=l60 sig_type=std_logic lab=avdd}
T {cascode: holds s10 at vpc + Vsg, equal to s11} 1490 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M11 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 2 0 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 930 2 0 {name=l62 sig_type=std_logic lab=s11}
C {lab_pin.sym} 2080 900 0 0 {name=l63 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2120 900 2 0 {name=l64 sig_type=std_logic lab=avdd}
T {sources the inn-side current into out: out rises when cin falls below vth} 2190 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M11c l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l65 sig_type=std_logic lab=s11}
C {lab_pin.sym} 20 1230 2 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l67 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 1200 2 0 {name=l68 sig_type=std_logic lab=avdd}
T {cascode: holds s11 at the same voltage as s10} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1170 2 0 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 720 1230 2 0 {name=l70 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 680 1200 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 1200 2 0 {name=l72 sig_type=std_logic lab=avdd}
T {bias unit: 10 uA down Rn2, Rn and M8c} 790 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=Rn2 w=0.5e-6 l=10e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l73 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1400 1230 0 0 {name=l74 sig_type=std_logic lab=vnc}
T {rppd ~5 kOhm: vcl = vnc + 50 mV, the clamp gate} 1490 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=Rn w=0.5e-6 l=70e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l75 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2100 1230 0 0 {name=l76 sig_type=std_logic lab=nc}
T {rppd ~36 kOhm: vnc = Vgs(M8c) + 0.36 V; f1, f2 ~0.23 V at every corner} 2190 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M8c l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 2 0 {name=l77 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 1530 2 0 {name=l78 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 1500 0 0 {name=l79 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 1500 2 0 {name=l80 sig_type=std_logic lab=avss}
T {NMOS diode at 10 uA under Rn} 90 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=Mcl l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 2 0 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 720 1530 2 0 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 1500 0 0 {name=l83 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 720 1500 2 0 {name=l84 sig_type=std_logic lab=avss}
T {clamp: holds out ~0.15 V below the trip point while cin is above vth, so the rising edge starts close to it; off (leakage ~0.2 mV of offset at slow_hot) at the trip} 790 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=M12b l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 2 0 {name=l85 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1420 1530 2 0 {name=l86 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 1500 0 0 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 1500 2 0 {name=l88 sig_type=std_logic lab=avss}
T {copy of M8: 10 uA through Rpc into M13b} 1490 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=M13b l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 2 0 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2120 1530 2 0 {name=l90 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2080 1500 0 0 {name=l91 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2120 1500 2 0 {name=l92 sig_type=std_logic lab=avdd}
T {PMOS diode at 10 uA, same density as M10c} 2190 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rpc w=0.5e-6 l=55e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l93 sig_type=std_logic lab=pc}
C {lab_pin.sym} 0 1830 0 0 {name=l94 sig_type=std_logic lab=vpc}
T {rppd ~29 kOhm: vpc = pc - 0.29 V; s10, s11 ~0.2 V below avdd} 90 1760 0 0 0.2 0.2 {}
