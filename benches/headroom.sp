* headroom: least Vds - vdsat (operating point) over the preamplifier's input branch (M1, M2, Mf,
* IB1 = MP1, IB2 = MN2, the Mf source MP2) and the comparator's pair and tail, in the whole channel.
* PSP reports vds and vdss as positive magnitudes for both device types.
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
bsipm 0 a i = 0
.control
set num_threads=1
op
let m1  = @n.xdut.xch.xpre.xm1.nsg13_lv_nmos[vds]  - @n.xdut.xch.xpre.xm1.nsg13_lv_nmos[vdss]
let m2  = @n.xdut.xch.xpre.xm2.nsg13_lv_nmos[vds]  - @n.xdut.xch.xpre.xm2.nsg13_lv_nmos[vdss]
let mf  = @n.xdut.xch.xpre.xmf.nsg13_lv_nmos[vds]  - @n.xdut.xch.xpre.xmf.nsg13_lv_nmos[vdss]
let ib1 = @n.xdut.xch.xpre.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xch.xpre.xmp1.nsg13_lv_pmos[vdss]
let ib2 = @n.xdut.xch.xpre.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xch.xpre.xmn2.nsg13_lv_nmos[vdss]
let mfs = @n.xdut.xch.xpre.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xch.xpre.xmp2.nsg13_lv_pmos[vdss]
COMPDEVS
let margin_mv = 1000*min(vecmin(m1), vecmin(m2), vecmin(mf), vecmin(ib1), vecmin(ib2), vecmin(mfs) COMPMIN)
let m1_mv = 1000*m1
let m2_mv = 1000*m2
let mf_mv = 1000*mf
let ib1_mv = 1000*ib1
let ib2_mv = 1000*ib2
let mfsrc_mv = 1000*mfs
print m1_mv m2_mv mf_mv ib1_mv ib2_mv mfsrc_mv
print margin_mv
.endc
.end
