* SABIT bench part: the threshold pins of sabit_top, each at a rail of the chip's avdd/avss through 1 kOhm,
* a register's output resistance (static pins: the DAC's own bench, benches/thr.sp, drives its code
* through kit buffers; here 28 buffer transistors would cost every channel bench some 7 % of its time)
* thr_ext_hi = 1: the comparator takes the vth pin (the bench voltage); 0: the DAC at thr_code (0-63).
* Included after the supplies' wires.
.param thr_ext_hi=1 thr_code=0
.func thr_bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
bthr0 thr0_i avss v = {thr_bit(thr_code,0)} * v(avdd,avss)
bthr1 thr1_i avss v = {thr_bit(thr_code,1)} * v(avdd,avss)
bthr2 thr2_i avss v = {thr_bit(thr_code,2)} * v(avdd,avss)
bthr3 thr3_i avss v = {thr_bit(thr_code,3)} * v(avdd,avss)
bthr4 thr4_i avss v = {thr_bit(thr_code,4)} * v(avdd,avss)
bthr5 thr5_i avss v = {thr_bit(thr_code,5)} * v(avdd,avss)
bthre thr_ext_i avss v = {thr_ext_hi} * v(avdd,avss)
rthrb0 thr0_i thr0 1k
rthrb1 thr1_i thr1 1k
rthrb2 thr2_i thr2 1k
rthrb3 thr3_i thr3 1k
rthrb4 thr4_i thr4 1k
rthrb5 thr5_i thr5 1k
rthrbe thr_ext_i thr_ext 1k
