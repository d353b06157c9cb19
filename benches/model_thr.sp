* model_thr: the threshold DAC for the model: its end-point step and its offset from cin. Run by
* benches/model.tcl with the corner's header and cells in front.
* As benches/thr.sp: sabit_bias on 10 uA, sabit_acc with its in at the preamplifier's rest level through its
* output resistance, sabit_thr in the DAC's mode on the comparator and its buffer, the code pins on kit
* buffers on avdd/avss; the code a DC sweep from 0 to 63.
* thr_lsb_v = (vthc(0) - vthc(63)) / 63; thr_off_v = vthc(0) - cin (the replica's offset from where cin rests,
* with the mode switch's drop); the model's threshold at code N is thr_off_v - N thr_lsb_v from cin's rest.
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
iref avdd iref dc 10u
xbias iref vbp vbpc vbn vbnc avdd avss sabit_bias
vpout pout_s 0 0.55
rpout pout_s pout 2.0k
xacc pout cin base vbp vbpc avdd avss sabit_acc
vvth vth_b 0 0.3
rvth vth_b vth 1k
xdut vth vthc rep thr0 thr1 thr2 thr3 thr4 thr5 thr_ext vbp vbpc vbn vbnc avdd avss sabit_thr
xcmp vthc cin cout vbp vbpc avdd avss sabit_comp
xbuf x cout dvdd 0 sg13g2_buf_2
cx x 0 10f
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
  echo "Error: model_thr: the code sweep gave $&n points, not 64"
  quit 1
end
let vt = v(vthc)
let vc = v(cin)
let thr_lsb_v = (vt[0] - vt[63]) / 63
let thr_off_v = vt[0] - vc[0]
if thr_lsb_v le 0
  echo "Error: model_thr: vthc does not fall from code 0 to 63"
  quit 1
end
print thr_lsb_v thr_off_v
quit 0
.endc
.end
