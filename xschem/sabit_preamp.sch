v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vbnc}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=avdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=avss}
T {sabit_preamp: flipped voltage follower (M1, M2, IB1) with the Mf-Rf boost of M1 (LUCAS, "A CMOS-Based Fast Readout ASIC for SiPMs - Measurement and Performance Evaluation", Sec. II, eq. 1).} -400 -520 0 0 0.3 0.3 {}
T {Rin = 1/(gm1 gm2 RB1 (1 + A)), A = (gmf + k gmp2) (Rf||ro(MP2)): MP2 is the second transconductor (current reuse, gate on in through CR, k = 0.7); gain v(out)/i(in) = -N RL, N = M3/M2 = 8. SiPM current into in; out falls.} -400 -490 0 0 0.3 0.3 {}
T {vbpc and vbn are not used here: no PMOS cascode fits avdd - V(x) ~ 0.4 V at slow_cold (1.08 V), and IB2 and the Mf-source feed take their gate from the local diode MN5 (half the bias unit's current density); the ports keep the bias bus uniform.} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vbpf}
T {118 kOhm (rhigh, 87 sq): with C1 + C1b a 0.5 MHz pole on vbp, far below the ~4 MHz coupling high-pass (DR-8)} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {C1, C1b: 2.7 pF to avdd, two 30x30 um MIMs (the generator's largest) in parallel: hold Vsg of IB1 against supply steps, and halve the step that a clipped event puts on vbpf through MP1's Cgd from x, whose tail through R1 IB1 carries into pout for hundreds of ns (the 1-pe ToT 200 ns after 200 pe, R4-2; R1 halved instead made it worse)} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1b model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l93 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 0 250 0 0 {name=l94 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vbnf}
T {118 kOhm: 1 MHz filter on the MN5 diode's gate line nb2 (IB2 and the Mf-source feed)} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l7 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 300 130 0 0 {name=l8 sig_type=std_logic lab=avss}
T {1.35 pF MIM to avss} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vbncf}
T {118 kOhm: filter on the cascode gate vbnc} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l11 sig_type=std_logic lab=vbncf}
C {lab_pin.sym} 600 130 0 0 {name=l12 sig_type=std_logic lab=avss}
T {150 fF: a cascode gate needs little filtering} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1 l=1u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 400 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {IB1 = 140 uA: 14 PMOS units of the bias (2u/1u each), in one array with MP5, so IB2 tracks IB1; long L for output resistance RB1 (FVF loop gain gm2 RB1); 140 uA, not 130, for gm1 (1 + A), which sets |Zin| up to 100 MHz} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 sig_type=std_logic lab=ndc}
C {lab_pin.sym} 380 400 0 0 {name=l18 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l20 sig_type=std_logic lab=avss}
T {20 uA (2 units of MN5's size, 2u/1u) feeding the Mf-source diode MP3} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN4 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 250 0 0 {name=l22 sig_type=std_logic lab=vbncf}
C {lab_pin.sym} 420 280 0 1 {name=l23 sig_type=std_logic lab=ndc}
C {lab_pin.sym} 420 250 0 1 {name=l24 sig_type=std_logic lab=avss}
T {cascode of MN3: pd sits ~0.55 V below avdd, so it has the headroom} 490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MP3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 780 250 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 220 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 250 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {diode at 2 uA/um: Vsg only ~0.1 V above |Vth|, so MP2 keeps saturation with avdd - V(g1) ~ 0.2 V at slow_cold (DR-2, DR-10)} 890 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 250 0 0 {name=R4 w=0.5e-6 l=10e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 220 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1100 280 0 0 {name=l30 sig_type=std_logic lab=pg}
T {~30 kOhm (rhigh, 20 sq): DC bias of MP2 from the diode; with CR to in a 1 MHz corner, below the coupling high-pass, filters the diode noise that MP2 multiplies by 170 (DR-8); a 0.2 us settling after power-up} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 350 0 0 {name=CR model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 380 0 0 {name=l32 sig_type=std_logic lab=in}
T {CR 5.4 pF MIM (60x60 um), bottom plate on in: current reuse, MP2 gate on in (R3-3); about 2.5x the gate load of MP2, so k ~ 0.7; it also holds the gate against the Cgd feedback from g1 that, with the gate on a capacitor to avdd, took 2.7 mS of conductance off g1 (R3-2)} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP2 l=0.5u w=1700u ng=340 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 370 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {Mf current source and second transconductor: 170 x MP3 = 3.4 mA, off the bias and not through Rf (DR-2); 5 um fingers} 1490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=R5 w=2e-6 l=8e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1700 430 0 0 {name=l38 sig_type=std_logic lab=g1}
T {Rf = 1.07 kOhm (rppd, 4 sq): sets the boost A = gmf (Rf||ro) and the DC level of g1; carries 0.3-0.6 mA} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MF l=0.5u w=1800u ng=180 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l39 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1980 700 0 0 {name=l40 sig_type=std_logic lab=in}
C {lab_pin.sym} 2020 730 0 1 {name=l41 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 700 0 1 {name=l42 sig_type=std_logic lab=avss}
T {Mf: ~3.8 mA in weak inversion (gm ~ 55-70 mS); 1.8 mm wide so V(in) ~ 0.3 V; its drain on the cascode MC, so its Cgd sees no Miller gain and its ro leaves the boost} 2090 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M1 l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 700 0 0 {name=l44 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1420 730 0 1 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 700 0 1 {name=l46 sig_type=std_logic lab=avss}
T {M1: IB1 = 140 uA at 1.17 uA/um, near weak inversion, so Vgs1 is low and g1 = V(in) + Vgs1 leaves MP2 its headroom; 120 um keeps its Cgd at x small (x sets the transimpedance bandwidth gm2/C(x))} 1490 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M2 l=0.25u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l47 sig_type=std_logic lab=in}
C {lab_pin.sym} 980 1000 0 0 {name=l48 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 1030 0 1 {name=l49 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 1000 0 1 {name=l50 sig_type=std_logic lab=avss}
T {M2: IB1 - IB2 = 30 uA; V(x) = Vgs(M2) must hold Vds of M1, and V(in) = Vgs(Mf) must hold Vds of M2: W/L 10 (not 6.7) lowers M2's vdsat by ~35 mV at ff, 1.08 V, 85 C, where V(in) is least, and L = 0.25u (a higher threshold than 0.3u) gives back part of V(x), so M1 keeps ~60 mV; gm2 against C(x); 1.25 um fingers} 1090 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M3 l=0.25u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 1000 0 0 {name=l52 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 1030 0 1 {name=l53 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 1000 0 1 {name=l54 sig_type=std_logic lab=avss}
T {M3 = 8 x M2 (N = 8): 0.24 mA output branch, gain N RL = 16 kOhm; as M2, L = 0.25u; its Cgd, Miller-multiplied by gm3 RL, is most of C(x), which limits |Zin| near 100 MHz (ff, 1.08 V, 85 C, fast passives: 25.7 ohm with N = 15 and IB1 130 uA, 22.5 with N = 8 and IB1 140 uA)} 1490 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN2 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l55 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 1000 0 0 {name=l56 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 620 1030 0 1 {name=l57 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 1000 0 1 {name=l58 sig_type=std_logic lab=avss}
T {IB2 = 110 uA: 11 x MN5 (2u/1u at 10 uA, half the bias unit's density) sink at in, so M2 runs at 30 uA while M1 keeps 140 uA; the low density lowers vdsat by ~55 mV, to 219 mV against V(in) = Vgs(Mf) = 237 mV at ff, 1.08 V, 85 C (1u/1u units left it 39 mV short)} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=R6 w=2e-6 l=15e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 1030 0 0 {name=l60 sig_type=std_logic lab=out}
T {RL = 2.0 kOhm (rppd, 7.5 sq): 0.24 mA puts out ~0.5-0.7 V} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MC l=0.3u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l71 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1980 400 0 0 {name=l72 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2020 430 0 1 {name=l73 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2020 400 0 1 {name=l74 sig_type=std_logic lab=avss}
T {MC: cascode of Mf, 3.8 mA in weak inversion; lifts Mf's ro out of the boost (A ~ 15-20 instead of ~9) and keeps g1's swing off Mf's Cgd} 2090 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MP4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l75 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2380 400 0 0 {name=l76 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 2420 370 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2420 400 0 1 {name=l78 sig_type=std_logic lab=avdd}
T {10 uA: one unit of IB1 feeds the cascode-bias diode} 2490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MD l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l79 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2380 600 0 0 {name=l80 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2420 630 0 1 {name=l81 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2420 600 0 1 {name=l82 sig_type=std_logic lab=avss}
T {diode W/L 1/3: vcf = 0.6-0.7 V, so Mf keeps 85-155 mV and MC 210-480 mV above vdsat at every corner; both NMOS, so the split tracks process} 2490 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l83 sig_type=std_logic lab=vcf}
C {lab_pin.sym} 2400 830 0 0 {name=l84 sig_type=std_logic lab=avss}
T {0.6 pF MIM: holds the cascode gate against MC's Cgs} 2440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l85 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -20 1300 0 0 {name=l86 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1270 0 1 {name=l87 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1300 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {10 uA: one PMOS unit, drawn as the last finger of the MP1 array, feeds the local diode MN5} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MN5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l89 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 380 1300 0 0 {name=l90 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 420 1330 0 1 {name=l91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 1300 0 1 {name=l92 sig_type=std_logic lab=avss}
T {local diode 2u/1u at 10 uA: half the current density of the bias's 1u/1u unit, so its copies MN2 and MN3 (same finger, same L) run at a lower vdsat; through R2 and C2 (1 MHz) to their gates} 490 1280 0 0 0.2 0.2 {}
