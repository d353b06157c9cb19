* SABIT bench part: the threshold pins of sabit_top, each driven by a kit buffer on the chip's avdd/avss
* thr_ext_hi = 1: the comparator takes the vth pin (the bench voltage); 0: the DAC at thr_code (0-63).
* A buffer's input sits at a rail of the chip (a register on avdd); included after the supplies' wires.
.param thr_ext_hi=1 thr_code=0
.func thr_bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
bthr0 thr0_i avss v = {thr_bit(thr_code,0)} * v(avdd,avss)
bthr1 thr1_i avss v = {thr_bit(thr_code,1)} * v(avdd,avss)
bthr2 thr2_i avss v = {thr_bit(thr_code,2)} * v(avdd,avss)
bthr3 thr3_i avss v = {thr_bit(thr_code,3)} * v(avdd,avss)
bthr4 thr4_i avss v = {thr_bit(thr_code,4)} * v(avdd,avss)
bthr5 thr5_i avss v = {thr_bit(thr_code,5)} * v(avdd,avss)
bthre thr_ext_i avss v = {thr_ext_hi} * v(avdd,avss)
xthrb0 thr0 thr0_i avdd avss sg13g2_buf_1
xthrb1 thr1 thr1_i avdd avss sg13g2_buf_1
xthrb2 thr2 thr2_i avdd avss sg13g2_buf_1
xthrb3 thr3 thr3_i avdd avss sg13g2_buf_1
xthrb4 thr4 thr4_i avdd avss sg13g2_buf_1
xthrb5 thr5 thr5_i avdd avss sg13g2_buf_1
xthrbe thr_ext thr_ext_i avdd avss sg13g2_buf_1
