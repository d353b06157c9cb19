v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_acc: coupling capacitor, baseline restorer, its reference, the shaping resistor} 0 -500 0 0 0.4 0.4 {}
T {AC coupling into the comparator input: Cc from the preamplifier output to pb; out follows pb through Rsh.} 0 -470 0 0 0.2 0.2 {}
T {Baseline restorer on pb: a small pull-up source (Ms1, Ms2) against a pull-down Mb whose gate g is driven by the pair Ma/Mq with gain ~18 (Rg across the cascoded mirror Mn1/Mn2).} 0 -450 0 0 0.2 0.2 {}
T {At rest the loop holds pb at base (g = d, no current in Rg). A pulse pulls pb down and cuts Mb off: only the 0.3 uA pull-up recharges Cc, so a large event leaves ~2 mV behind, not ~12;} 0 -430 0 0 0.2 0.2 {}
T {above rest Mb turns on exponentially in A(pb - base) and takes it back within tens of ns. Small signal: a high-pass at 2.5-5 MHz, about where the diode it replaces put it.} 0 -410 0 0 0.2 0.2 {}
T {base: the reference diode Mbr on its own source (Mr1, Mr2) sets the rest level; the threshold is V(base) minus half a photoelectron.} 0 -390 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=base}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc model=cap_cmim w=46e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=in}
T {Cc 46x60 um = 4.1 pF (outside the core): Cc/(Cc + C(pb)) ~0.92; the pull-up's charge in a pulse and the high-pass's return of its area both fall as 1/Cc: at 46x46 a 1-pe event 45-50 ns after 20 pe missed its pulse fast and cold (drawn)} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rsh w=1e-6 l=38e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=out}
T {Rsh ~10 kOhm (rppd, 38 sq): with the comparator input capacitance a shaping pole near 100-150 MHz at out (R3-3); no DC, so out rests at pb} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Ms1 l=12.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l5 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 -30 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {pull-up: one 0.5u finger, long: ~0.3 uA at vbp; small, so a pulse that holds Mb off recharges Cc by only I T / Cc (~2 mV after 25 ns)} 1090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Ms2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 170 0 1 {name=l10 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 200 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 200 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {cascode: high output resistance at pb, Ms1 held 0.1-0.3 V above vdss} 1090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mt l=2.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l13 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1020 370 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 400 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 400 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {tail: four units (2u/2.3u) at vbp, ~19 uA: after a large event g comes back from its rail at the gain stage speed, gm of the pair against g (~80 fF); at 9.4 uA that took ~40 ns and left a late overshoot} 1090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Ma l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l17 sig_type=std_logic lab=d}
C {lab_pin.sym} 1020 570 0 1 {name=l18 sig_type=std_logic lab=cs}
C {lab_pin.sym} 980 600 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 600 0 1 {name=l20 sig_type=std_logic lab=cs}
T {pair, pb side: W/L 80 keeps it in weak inversion at ~9.4 uA, n-well on cs; 20 um2 against offset (sigma ~0.5 mV); its gate adds ~40 fF to pb} 1090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mq l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l21 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 770 0 1 {name=l22 sig_type=std_logic lab=cs}
C {lab_pin.sym} 980 800 0 0 {name=l23 sig_type=std_logic lab=base}
C {lab_pin.sym} 1020 800 0 1 {name=l24 sig_type=std_logic lab=cs}
T {pair, base side: same as Ma} 1090 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mn1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l25 sig_type=std_logic lab=e}
C {lab_pin.sym} 2020 430 0 1 {name=l26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 400 0 0 {name=l27 sig_type=std_logic lab=d}
C {lab_pin.sym} 2020 400 0 1 {name=l28 sig_type=std_logic lab=avss}
T {mirror input, its gate on d (low-voltage cascode mirror): ~9.4 uA; d is the level that g returns to} 2090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mn1c l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 2020 230 0 1 {name=l30 sig_type=std_logic lab=e}
C {lab_pin.sym} 1980 200 0 0 {name=l31 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 200 0 1 {name=l32 sig_type=std_logic lab=avss}
T {its cascode: e held ~0.1-0.15 V above avss} 2090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mn2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l33 sig_type=std_logic lab=f}
C {lab_pin.sym} 2020 630 0 1 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 600 0 0 {name=l35 sig_type=std_logic lab=d}
C {lab_pin.sym} 2020 600 0 1 {name=l36 sig_type=std_logic lab=avss}
T {mirror output, same as Mn1: g = d at balance whatever the corner, so the rest level has no systematic offset} 2090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=Mn2c l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 2020 830 0 1 {name=l38 sig_type=std_logic lab=f}
C {lab_pin.sym} 1980 800 0 0 {name=l39 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 800 0 1 {name=l40 sig_type=std_logic lab=avss}
T {cascode: without it Mn2 (weak inversion at Vds 0.28 V, ro ~0.2-0.4 MOhm) held the gain near 12} 2090 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=Mvs l=2.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l41 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 1370 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 1400 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {cascode bias: one 0.5u finger at vbp, ~1.2 uA} 2090 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=Mvc l=4u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l45 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 1630 0 1 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1600 0 0 {name=l47 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2020 1600 0 1 {name=l48 sig_type=std_logic lab=avss}
T {cascode bias diode: vc 0.39-0.48 V, so e and f sit 0.11-0.15 V up and g keeps 0.1 V below rest before the cascode leaves saturation} 2090 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 1000 0 0 {name=Rg w=0.5e-6 l=105e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 2000 1030 0 0 {name=l50 sig_type=std_logic lab=d}
T {Rg ~0.29 MOhm (rhigh, 210 sq) from g to d: with the pair at ~9.4 uA a side, a gain (pb -> g) near 18 and the gain stage pole well above the loop; carries no current at rest} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Mb l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 1230 0 1 {name=l52 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1200 0 0 {name=l53 sig_type=std_logic lab=g}
C {lab_pin.sym} 2020 1200 0 1 {name=l54 sig_type=std_logic lab=avss}
T {pull-down: W/L 0.2 carries the pull-up current at Vgs = V(d) (Mn1 at its density); long and narrow, so that it conducts little in reverse when a large event takes pb below avss} 2090 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Mr1 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l55 sig_type=std_logic lab=xr}
C {lab_pin.sym} 3020 -30 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2980 0 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 0 0 1 {name=l58 sig_type=std_logic lab=avdd}
T {reference source: a unit lengthened to l=2.3u, ~4.7 uA at vbp} 3090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=Mr2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l59 sig_type=std_logic lab=base}
C {lab_pin.sym} 3020 170 0 1 {name=l60 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2980 200 0 0 {name=l61 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3020 200 0 1 {name=l62 sig_type=std_logic lab=avdd}
T {cascode, unit size} 3090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=Mbr l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l63 sig_type=std_logic lab=base}
C {lab_pin.sym} 3020 430 0 1 {name=l64 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2980 400 0 0 {name=l65 sig_type=std_logic lab=base}
C {lab_pin.sym} 3020 400 0 1 {name=l66 sig_type=std_logic lab=avss}
T {reference diode: W/L 6 near weak inversion at ~4.7 uA; base rests at 0.24-0.32 V, the comparator input common mode; 24 um2 for matching} 3090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=Cb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l67 sig_type=std_logic lab=base}
C {lab_pin.sym} 3000 630 0 0 {name=l68 sig_type=std_logic lab=avss}
T {0.15 pF on base: with 1/gm ~10 kOhm, a 1.6 ns filter on the reference; base is DC only} 3040 590 0 0 0.2 0.2 {}
