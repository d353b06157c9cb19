v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 -80 170 80 170 {}
L 4 -80 -170 -80 170 {}
L 4 80 -170 80 170 {}
T {@symname} -70 -195 0 0 0.25 0.25 {}
T {@name} -70 175 0 0 0.2 0.2 {}
L 7 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vth dir=inout}
T {vth} -75 -157 0 0 0.2 0.2 {}
L 7 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vthc dir=inout}
T {vthc} -75 -137 0 0 0.2 0.2 {}
L 7 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=rep dir=inout}
T {rep} -75 -117 0 0 0.2 0.2 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=thr0 dir=inout}
T {thr0} -75 -97 0 0 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=thr1 dir=inout}
T {thr1} -75 -77 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=thr2 dir=inout}
T {thr2} -75 -57 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=thr3 dir=inout}
T {thr3} -75 -37 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=thr4 dir=inout}
T {thr4} -75 -17 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=thr5 dir=inout}
T {thr5} -75 3 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=thr_ext dir=inout}
T {thr_ext} -75 23 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbp dir=inout}
T {vbp} -75 43 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vbpc dir=inout}
T {vbpc} -75 63 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbn dir=inout}
T {vbn} -75 83 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbnc dir=inout}
T {vbnc} -75 103 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=avdd dir=inout}
T {avdd} -75 123 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=avss dir=inout}
T {avss} -75 143 0 0 0.2 0.2 {}
