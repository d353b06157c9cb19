* headroom: least Vds - vdsat at rest over the preamplifier's input branch and the comparator's pair and tail
* devices: M1, M2, Mf, its cascode MC, IB1 = MP1, IB2 = MN2, the Mf source MP2; comparator pair M1, M2 and tail MT (DR-10)
* rest: threshold at half a photoelectron below the baseline replica, from a 1-pe pre-run, as in operation
* Each device is read through a shadow: one finger of it (the leaf's finger width and length) whose four
* terminals are driven by ideal bench sources to the voltages of the channel's nets, so the figure needs
* only net names, which a drawn and extracted leaf keeps (its devices are renumbered and split by finger).
* A shadow takes its own mismatch draw, which moves its vdsat by the sigma of one finger's threshold.
* PSP reports vds and vdss as positive magnitudes for both device types
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
.func f1(t,t0) {(t>t0) ? (1-exp(-(t-t0)/sipm_tau1))*exp(-(t-t0)/sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time,20n)
* shadow terminals: name d g s b, each an ideal copy of a channel net's voltage
.subckt shadow_n d g s b w=1u l=1u
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_nmos w={w} l={l} ng=1
.ends
.subckt shadow_p d g s b w=1u l=1u
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_pmos w={w} l={l} ng=1
.ends
* sabit_preamp: M1 (x g1 in), M2 (in x avss), Mf (nf in avss), MC (g1 vcf nf), MP1 (x vbpf avdd),
* MN2 (in vbnf avss), MP2 (g1 pg avdd); finger sizes as in xschem/sabit_preamp.sch
xs_m1  xdut.xch.xpre.x  xdut.xch.xpre.g1   in   avss shadow_n w=5u  l=0.5u
xs_m2  in               xdut.xch.xpre.x    avss avss shadow_n w=1.25u l=0.25u
xs_mf  xdut.xch.xpre.nf in                 avss avss shadow_n w=10u l=0.5u
xs_mc  xdut.xch.xpre.g1 xdut.xch.xpre.vcf  xdut.xch.xpre.nf avss shadow_n w=10u l=0.3u
xs_mp1 xdut.xch.xpre.x  xdut.xch.xpre.vbpf avdd avdd shadow_p w=2u  l=1u
xs_mn2 in               xdut.xch.xpre.vbnf avss avss shadow_n w=2u  l=1u
xs_mp2 xdut.xch.xpre.g1 xdut.xch.xpre.pg   avdd avdd shadow_p w=5u  l=0.5u
* sabit_comp: pair M1 (d1 inn cs1, body cs1) and M2 (d2 inp cs1), tail MT (cs1 pb avdd); inn = cin, inp = vthc (the threshold)
xs_p1  xdut.xch.xcmp.d1 xdut.xch.cin       xdut.xch.xcmp.cs1 xdut.xch.xcmp.cs1 shadow_p w=5u l=0.5u
xs_p2  xdut.xch.xcmp.d2 xdut.xch.vthc      xdut.xch.xcmp.cs1 xdut.xch.xcmp.cs1 shadow_p w=5u l=0.5u
xs_mt  xdut.xch.xcmp.cs1 xdut.xch.xcmp.pb  avdd avdd shadow_p w=5u l=0.5u
.control
set num_threads=1
* pre-run: baseline and 1-pe peak at cin; the peak comes 6-8 ns after the event at every corner, so the
* run stops at 45 ns (the same peak as to 150 ns, a third of the time over the 34 runs of the rows)
tran 20p 45n
meas tran cin_rest find v(xdut.xch.cin) at=19n
meas tran base_rest find v(base) at=19n
meas tran cin_min min v(xdut.xch.cin) from=20n to=45n
let pk = cin_rest - cin_min
if pk < 1m
  echo "headroom: the 1-pe pre-run gave no peak at cin"
  quit 1
end
let vthv = base_rest - pk/2
let vthmv = 1000*vthv
set vths = "$&vthmv"
alter vvth dc = $&vthv
* new plot: tran vectors are out of sight from here
op
let m = vector(10)
let m[0] = @n.xs_m1.xm.nsg13_lv_nmos[vds]  - @n.xs_m1.xm.nsg13_lv_nmos[vdss]
let m[1] = @n.xs_m2.xm.nsg13_lv_nmos[vds]  - @n.xs_m2.xm.nsg13_lv_nmos[vdss]
let m[2] = @n.xs_mf.xm.nsg13_lv_nmos[vds]  - @n.xs_mf.xm.nsg13_lv_nmos[vdss]
let m[3] = @n.xs_mp1.xm.nsg13_lv_pmos[vds] - @n.xs_mp1.xm.nsg13_lv_pmos[vdss]
let m[4] = @n.xs_mn2.xm.nsg13_lv_nmos[vds] - @n.xs_mn2.xm.nsg13_lv_nmos[vdss]
let m[5] = @n.xs_mp2.xm.nsg13_lv_pmos[vds] - @n.xs_mp2.xm.nsg13_lv_pmos[vdss]
let m[6] = @n.xs_p1.xm.nsg13_lv_pmos[vds]  - @n.xs_p1.xm.nsg13_lv_pmos[vdss]
let m[7] = @n.xs_p2.xm.nsg13_lv_pmos[vds]  - @n.xs_p2.xm.nsg13_lv_pmos[vdss]
let m[8] = @n.xs_mt.xm.nsg13_lv_pmos[vds]  - @n.xs_mt.xm.nsg13_lv_pmos[vdss]
let m[9] = @n.xs_mc.xm.nsg13_lv_nmos[vds]  - @n.xs_mc.xm.nsg13_lv_nmos[vdss]
let m1_mv = 1000*m[0]
let m2_mv = 1000*m[1]
let mf_mv = 1000*m[2]
let ib1_mv = 1000*m[3]
let ib2_mv = 1000*m[4]
let mfsrc_mv = 1000*m[5]
let pair1_mv = 1000*m[6]
let pair2_mv = 1000*m[7]
let tail_mv = 1000*m[8]
let mc_mv = 1000*m[9]
let margin_mv = 1000*vecmin(m)
let vth_mv = $vths
print vth_mv m1_mv m2_mv mf_mv mc_mv ib1_mv ib2_mv mfsrc_mv pair1_mv pair2_mv tail_mv
print margin_mv
.endc
.end
