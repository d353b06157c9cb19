v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -60 -60 -60 60 {}
L 4 -60 60 40 0 {}
L 4 40 0 -60 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=inout}
L 7 -120 -40 -100 -40 {}
T {inp} -95 -52 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=inout}
L 7 -120 40 -100 40 {}
T {inn} -95 28 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=inout}
L 7 100 0 120 0 {}
T {out} 95 -12 0 1 0.2 0.2 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=vbp dir=inout}
L 7 -60 -120 -60 -100 {}
T {vbp} -68 -95 3 0 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vbpc dir=inout}
L 7 -20 -120 -20 -100 {}
T {vbpc} -28 -95 3 0 0.2 0.2 {}
B 5 37.5 -122.5 42.5 -117.5 {name=avdd dir=inout}
L 7 40 -120 40 -100 {}
T {avdd} 32 -95 3 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=avss dir=inout}
L 7 0 100 0 120 {}
T {avss} -8 60 3 0 0.2 0.2 {}
T {@symname} -90 70 0 0 0.25 0.25 {}
T {@name} 60 -130 0 0 0.25 0.25 {}
