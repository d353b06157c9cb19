v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sabit_acc: coupling capacitor, Mb and its replica, the shaping resistor} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=base}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vbpc}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=avss}
T {AC coupling into the comparator input: Cc from the preamplifier output; Mb (diode) sets pb, and out through Rsh, at its rest voltage;} -400 -360 0 0 0.2 0.2 {}
T {a replica of Mb and its source sets base at the same voltage, so the threshold is V(base) minus half a photoelectron.} -400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=pb}
T {Cc 46x46 um = 3.2 pF (outside the core): with 1/gm(Mb) 9-13 kOhm and RL 1 kOhm gives tau 31-52 ns; Cc/(Cc+C(pb)) ~0.9} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Ms1 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l14 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 0 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {Mb's source: a unit lengthened to l=2.3u carries ~4.7 uA at vbp (1/gm(Mb) in range); 4.6 um^2 keeps its share of sigma(V(out)) near 0.2 mV} 1090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Ms2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=xs}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 200 0 1 {name=l23 sig_type=std_logic lab=avdd}
T {cascode, unit size: at 4.7 uA its Vsg is 0.1 V below a unit's, which leaves XMs1 20-330 mV above vdss; high output resistance keeps the source off the signal path} 1090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mb l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 430 0 1 {name=l27 sig_type=std_logic lab=avss}
C {lab_pin.sym} 980 400 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 400 0 1 {name=l29 sig_type=std_logic lab=avss}
T {Mb: diode, W/L 6 near weak inversion at ~4.7 uA: out rests at 0.24-0.32 V; 24 um^2 for matching (sigma Vt ~0.8 mV) against ~0.1 pF at out} 1090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mr1 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l32 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2020 -30 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 0 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 0 0 1 {name=l35 sig_type=std_logic lab=avdd}
T {replica of XMs1 (separate instance, same size, placed beside it)} 2090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mr2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l38 sig_type=std_logic lab=base}
C {lab_pin.sym} 2020 170 0 1 {name=l39 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1980 200 0 0 {name=l40 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2020 200 0 1 {name=l41 sig_type=std_logic lab=avdd}
T {replica of XMs2} 2090 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mbr l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l44 sig_type=std_logic lab=base}
C {lab_pin.sym} 2020 430 0 1 {name=l45 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 400 0 0 {name=l46 sig_type=std_logic lab=base}
C {lab_pin.sym} 2020 400 0 1 {name=l47 sig_type=std_logic lab=avss}
T {replica of Mb: base tracks out over temperature and process} 2090 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=Cb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l50 sig_type=std_logic lab=base}
C {lab_pin.sym} 2000 630 0 0 {name=l51 sig_type=std_logic lab=avss}
T {0.15 pF on base: with 1/gm ~10 kOhm, a 1.6 ns filter on the reference; base is DC only} 2090 570 0 0 0.2 0.2 {}
C {capa.sym} 3000 0 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 0 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 3000 30 0 0 {name=l55 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 3030 -10 0 0 0.2 0.2 {}
C {capa.sym} 3000 200 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 170 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 3000 230 0 0 {name=l59 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 3030 190 0 0 0.2 0.2 {}
C {capa.sym} 3000 400 0 0 {name=Cw_base m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 370 0 0 {name=l62 sig_type=std_logic lab=base}
C {lab_pin.sym} 3000 430 0 0 {name=l63 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 3030 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rsh w=1e-6 l=38e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 830 0 0 {name=l65 sig_type=std_logic lab=out}
T {Rsh ~10 kOhm (rppd, 38 sq): with the comparator's input capacitance a shaping pole near 100-150 MHz at out (slope over noise, R3-3); it carries no DC, so out rests at pb; Mb stays on pb, so Rsh is not in series with 1/gm(Mb)} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 3000 600 0 0 {name=Cw_pb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 570 0 0 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3000 630 0 0 {name=l67 sig_type=std_logic lab=avss}
T {estimated wire load, dropped once drawn} 3030 590 0 0 0.2 0.2 {}
