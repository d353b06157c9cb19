v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=inout}
L 7 -100 -60 -80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=inout}
L 7 80 -60 100 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=inout}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbpc dir=inout}
L 7 -100 0 -80 0 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=inout}
L 7 -100 20 -80 20 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbnc dir=inout}
L 7 -100 40 -80 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=avdd dir=inout}
L 7 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=avss dir=inout}
L 7 0 100 0 120 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
T {in} -75 -67 0 0 0.15 0.15 {}
T {out} 55 -67 0 0 0.15 0.15 {}
T {vbp} -75 -27 0 0 0.15 0.15 {}
T {vbpc} -75 -7 0 0 0.15 0.15 {}
T {vbn} -75 13 0 0 0.15 0.15 {}
T {vbnc} -75 33 0 0 0.15 0.15 {}
T {avdd} 5 -95 0 0 0.15 0.15 {}
T {avss} 5 85 0 0 0.15 0.15 {}
