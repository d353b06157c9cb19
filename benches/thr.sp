* thr: the threshold DAC's transfer over its 64 codes, and its replica against base
* sabit_bias on the 10 uA reference; sabit_acc for base, its in held at the preamplifier's rest level (0.55 V
* at typ) through its output resistance (RL, 2.0 kOhm), its out on the comparator's inn; sabit_thr in DAC
* mode (thr_ext low), vthc on the comparator's inp; every code pin driven by a kit buffer on avdd/avss.
* The code is a DC sweep of vcode from 0 to 63: each buffer's input is bit k of the code at a rail, so
* each point is an operating point of one code.
* Figures: lsb_mv = (vthc(0) - vthc(63)) / 63; dnl_lsb = largest |step / LSB - 1|; inl_lsb = largest
* |(vthc(0) - vthc(code)) / LSB - code| (end-point fit); monotonic = 1 when every step falls;
* rep_err_mv = largest |V(rep) - V(base)| over the codes; range_mv = vthc(0) - vthc(63).
* Transfer: thr_transfer.txt (code, vthc, rep, base).
* Noise, 10 kHz - 10 GHz, at codes 7 (about half a photoelectron) and 63: noise_dac_uv at vdac, the DAC's
* output behind its mode switch, where Cf holds it (Rd, the replica, sources, sinks, the bias bus; the
* comparator's own noise, thrown back through its gate, is filtered there too): the DAC's noise at the
* comparator input; noise_vthc_uv at vthc itself, every device (with the switch's and the comparator's
* share, which the bench's 1 kOhm sees as well in thr_ext high). The larger of the two codes.
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}

* bias bus from sabit_bias on the 10 uA reference
iref avdd iref dc 10u
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias

* preamplifier output at its rest level through its output resistance
vpout pout_s 0 0.55
rpout pout_s pout 2.0k
xacc pout cin base vbp vbpc avdd avss sabit_acc

* the DAC, the bench threshold pin through 1 kOhm (not taken in DAC mode)
vvth vth_b 0 0.3 ac 1
rvth vth_b vth 1k
xdut vth vthc rep thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd avss sabit_thr

* comparator load: inp = vthc, inn = cin; the kit buffer and 10 fF behind it
xcmp vthc cin cout vbp vbpc avdd avss sabit_comp
xbuf x cout dvdd 0 sg13g2_buf_2
cx x 0 10f

* code pins: kit buffers on avdd/avss, inputs at a rail; thr_ext low
vcode code 0 0
bb0 b0 avss v = (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)) * v(avdd,avss)
bb1 b1 avss v = (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)) * v(avdd,avss)
bb2 b2 avss v = (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)) * v(avdd,avss)
bb3 b3 avss v = (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)) * v(avdd,avss)
bb4 b4 avss v = (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)) * v(avdd,avss)
bb5 b5 avss v = (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)) * v(avdd,avss)
vbe be avss 0
xb0 thr0 b0 avdd avss sg13g2_buf_1
xb1 thr1 b1 avdd avss sg13g2_buf_1
xb2 thr2 b2 avdd avss sg13g2_buf_1
xb3 thr3 b3 avdd avss sg13g2_buf_1
xb4 thr4 b4 avdd avss sg13g2_buf_1
xb5 thr5 b5 avdd avss sg13g2_buf_1
xbe thr_ext be avdd avss sg13g2_buf_1

.control
set num_threads=1
dc vcode 0 63 1
let n = length(v(vthc))
if n ne 64
  echo "Error: thr: the code sweep gave $&n points, not 64"
  quit 1
end
let vt = v(vthc)
let lsb = (vt[0] - vt[63]) / 63
if lsb le 0
  echo "Error: thr: vthc does not fall from code 0 to 63"
  quit 1
end
let step = vt[0,62] - vt[1,63]
let code = vector(64)
let inl = (vt[0] - vt) / lsb - code
let lsb_mv = 1000 * lsb
let range_mv = 1000 * (vt[0] - vt[63])
let dnl_lsb = vecmax(abs(step / lsb - 1))
let inl_lsb = vecmax(abs(inl))
let monotonic = 0
if vecmin(step) gt 0
  let monotonic = 1
end
let rep_err_mv = 1000 * vecmax(abs(v(rep) - v(base)))
let rep_code0_mv = 1000 * (v(rep)[0] - v(base)[0])
let rep_code63_mv = 1000 * (v(rep)[63] - v(base)[63])
set wr_singlescale
set wr_vecnames
wrdata thr_transfer.txt v(vthc) v(rep) v(base)
print lsb_mv range_mv dnl_lsb inl_lsb monotonic rep_err_mv rep_code0_mv rep_code63_mv
* noise at codes 7 and 63 (an operating point first: the code's B-sources are steps)
alter vcode dc = 7
op
noise v(xdut.vdac) vvth dec 20 10k 10g
let x = onoise_total
set nd7 = "$&x"
noise v(vthc) vvth dec 20 10k 10g
let x = onoise_total
set nt7 = "$&x"
alter vcode dc = 63
op
noise v(xdut.vdac) vvth dec 20 10k 10g
let x = onoise_total
set nd63 = "$&x"
noise v(vthc) vvth dec 20 10k 10g
let x = onoise_total
set nt63 = "$&x"
setplot const
let a = $nd7
let b = $nd63
let noise_dac_uv = 1e6 * (a + b + abs(a - b)) / 2
let a = $nt7
let b = $nt63
let noise_vthc_uv = 1e6 * (a + b + abs(a - b)) / 2
print noise_dac_uv noise_vthc_uv
quit 0
.endc
.end
