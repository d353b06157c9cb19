* zin: input impedance of the preamplifier with its load (the whole channel as in sabit_top, bias
* from sabit_bias), no SiPM: an AC current into `in` at the pad, |v(in)| over 1 to 100 MHz.
* It also prints the terms of Rin(DC) = (gds1 + g_IB1) / (gm1 (1 + A) (gm2 + g_IB1)) at its corner (R3-2):
* gm1, gds1 and gm2 from shadows (one finger of M1 and of M2, the leaf's finger sizes, driven to the
* voltages of the channel's nets, times the leaf's finger count: M1 24, M2 2), and the boost A = |v(g1)/v(in)|
* at 1 MHz, measured.
* The comparator rests as in operation (out low): vth 7.5 mV below the baseline replica `base`, read from
* a first operating point (half a photoelectron is 7.8-8.7 mV over the lock's corners).
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
iac 0 in dc 0 ac 1
.subckt shadow_n d g s b w=1u l=1u
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_nmos w={w} l={l} ng=1
.ends
xs_m1 xdut.xch.xpre.x xdut.xch.xpre.g1 in   avss shadow_n w=5u l=0.5u
xs_m2 in              xdut.xch.xpre.x  avss avss shadow_n w=1.25u l=0.25u
.control
set num_threads=1
op
let vthv = v(base) - 7.5m
alter vvth dc = $&vthv
op
let gm1_ms = 24*@n.xs_m1.xm.nsg13_lv_nmos[gm]*1000
let gds1_ms = 24*@n.xs_m1.xm.nsg13_lv_nmos[gds]*1000
let gm2_ms = 2*@n.xs_m2.xm.nsg13_lv_nmos[gm]*1000
print gm1_ms gds1_ms gm2_ms
ac dec 40 1meg 100meg
let zin = mag(v(in))
wrdata zin_curve.txt zin
meas ac zin_max_ohm max zin from=1meg to=100meg
meas ac zin_1mhz_ohm find zin at=1meg
let boost = mag(v(xdut.xch.xpre.g1)/v(in))
meas ac boost_a find boost at=1meg
.endc
.end
