* jitter_floor: the timing floor of a SiPM front end built of ideal elements, at 85 C
*
* Outside the IP: ideal elements only, no kit device; run it with ngspice alone (make jitter-floor, or
* ngspice -b benches/jitter_floor.sp [-D en_b=NV -D in_b=PA]). The estimate is the project's:
* sigma_t = integrated .noise at the shaper's output / slope at the threshold of one photoelectron.
*
* the bench SiPM and its bond wire (benches/parts.inc) into a resistive input Rin, then four ideal real
* poles; the front end's noise is e_n in series with the input and i_n across it, each made by one noise
* resistor read through a noiseless controlled source, so that only those two resistors make noise:
*
*   i(t) -> a --Ct 45.9 pF-- 0      a --1.5 nH--0.15 ohm-- pin --0.15 pF-- 0
*   pin --[e_n: een]-- x --Rin-- 0;  i_n: gin from pin to 0;  v(x) = Rin i -> 4 poles -> out
*
* Rin = 20 ohm: the zin bench at slow_hot (extracted core) gives |Zin| 16.0 ohm at 10 MHz, 18.2 at 60 MHz
* and 21.1 at 94 MHz (its largest in 1-100 MHz), the band of the 1-pe edge and of most of the noise; the
* floor moves by 0.2 % from 17 to 25 ohm, since Rin is noiseless and the poles are placed after it.
* The poles: a search over a fixed grid, by count: every sorted set of four from 50 MHz to 3.2 GHz in
* octaves (210 sets), then every sorted set within two quarter-octave steps of each pole of the best; the
* threshold is half of each set's shaped 1-pe peak.
*
* (a) an ideal front end on all of 6.5 mW at 1.2 V: 5.417 mA, of which 0.27 mA feed the input's two
*     current sources (IB1 150 uA, IB2 120 uA: i_n = 5 pA/rtHz, the design review's R4-1 figure) and
*     5.147 mA one NMOS and one PMOS in series, both in deep weak inversion (gm/I = 25 /V, channel noise
*     2qI each), their gm summed with k = 1: e_n^2 = 2qI (1 + k^2) / ((1 + k) 25 I)^2, 0.2232 nV/rtHz.
* (b) the design's own e_n and i_n (given as -D en_b=NV -D in_b=PA in nV/rtHz and pA/rtHz; make
*     jitter-floor reads them from the jitter bench at slow_hot, meas/jitter.tcl's en_nv_rthz and
*     in_pa_rthz).
*
* Figures, for (a) and, given en_b and in_b, (b) (T = a, b): floor_T_ps, the poles floor_T_p1..p4_mhz,
* floor_T_evals (sets tried), floor_T_other_noise_pct (the share of the output noise power that is not
* from the two noise resistors: an error above 0.1 %), floor_T_en_check_nv_rthz and
* floor_T_in_check_pa_rthz (the noise that .noise finds across een and at the input at 100 kHz). Any
* failure prints a line that begins with "Error". The floor is that of one photoelectron, where the row
* is: poles placed for larger pulses bound no channel of one shaping (doc/design-notes.md).
.include parts.inc
.temp 85
.param kb = 1.380649e-23
.param qe = 1.602177e-19
.param tk = {273.15 + 85}
* noise resistors: 4kT rn of voltage noise, scaled by the controlled sources' gains
.param rn = 1k
* (a): the ideal front end
.param p_mw = 6.5
.param vsup = 1.2
.param isrc_ma = 0.27
.param i_pair = {(p_mw / vsup - isrc_ma) * 1e-3}
.param gm_i = 25
.param k_pmos = 1
.param en_a = {sqrt(2 * qe * i_pair * (1 + k_pmos * k_pmos)) / ((1 + k_pmos) * gm_i * i_pair) * 1e9}
.param in_a = 5
.csparam ideal_pair_ma = {i_pair * 1e3}
.csparam en_a_nv_rthz = {en_a}
.csparam in_a_pa_rthz = {in_a}
* the case simulated (alterparam for (b))
.param en_nv = {en_a}
.param in_pa = {in_a}
.param rin = 20
.csparam rin_ohm = {rin}
* the SiPM: one photoelectron at 1 ns; isipm is the .noise input
.func f1(t, t0) {(t > t0) ? (1 - exp(-(t - t0) / sipm_tau1)) * exp(-(t - t0) / sipm_tau2) : 0}
bsipm 0 a i = {sipm_i0} * f1(time, 1n)
isipm 0 a dc 0 ac 1
ct a 0 {sipm_ct}
lw a m {bw_l}
rw m pin {bw_r} noisy=0
cpad pin 0 {pad_c}
* e_n in series with the input
rnen nen 0 {rn}
een pin x nen 0 {en_nv * 1e-9 / sqrt(4 * kb * tk * rn)}
rin x 0 {rin} noisy=0
* i_n across the input
rnin nin 0 {rn}
gin pin 0 nin 0 {in_pa * 1e-12 / sqrt(4 * kb * tk * rn)}
* four real poles, unity gain, f = 1 / (2 pi c) with r = 1 ohm
g1 0 p1 x 0 1
r1 p1 0 1 noisy=0
c1 p1 0 1p
g2 0 p2 p1 0 1
r2 p2 0 1 noisy=0
c2 p2 0 1p
g3 0 p3 p2 0 1
r3 p3 0 1 noisy=0
c3 p3 0 1p
g4 0 out p3 0 1
r4 out 0 1 noisy=0
c4 out 0 1p
.control
set num_threads=1
set grid = ( 50e6 100e6 200e6 400e6 800e6 1.6e9 3.2e9 )
print ideal_pair_ma en_a_nv_rthz in_a_pa_rthz rin_ohm
set cases = ( 1 )
if $?en_b
  if $?in_b
    set cases = ( 1 2 )
    echo "en_b_nv_rthz = $en_b"
    echo "in_b_pa_rthz = $in_b"
  else
    echo "Error: jitter_floor: en_b given without in_b"
  end
else
  if $?in_b
    echo "Error: jitter_floor: in_b given without en_b"
  else
    echo "jitter_floor: (b) not run: give -D en_b=NV -D in_b=PA"
  end
end
foreach k $cases
  set tag = a
  if $k = 2
    set tag = b
    alterparam en_nv = $en_b
    alterparam in_pa = $in_b
    reset
  end
  set pre = floor_$tag
  set nev = 0
  set best = 1e30
  foreach stage 1 2
    if $stage = 1
      set l1 = ( $grid )
      set l2 = ( $grid )
      set l3 = ( $grid )
      set l4 = ( $grid )
    else
* two quarter-octave steps either side of each pole of the best set
      let r = 2^0.25
      let v = $bp1/r^2
      set u1 = "$&v"
      let v = $bp1/r
      set u2 = "$&v"
      let v = $bp1*r
      set u4 = "$&v"
      let v = $bp1*r^2
      set u5 = "$&v"
      set l1 = ( $u1 $u2 $bp1 $u4 $u5 )
      let v = $bp2/r^2
      set u1 = "$&v"
      let v = $bp2/r
      set u2 = "$&v"
      let v = $bp2*r
      set u4 = "$&v"
      let v = $bp2*r^2
      set u5 = "$&v"
      set l2 = ( $u1 $u2 $bp2 $u4 $u5 )
      let v = $bp3/r^2
      set u1 = "$&v"
      let v = $bp3/r
      set u2 = "$&v"
      let v = $bp3*r
      set u4 = "$&v"
      let v = $bp3*r^2
      set u5 = "$&v"
      set l3 = ( $u1 $u2 $bp3 $u4 $u5 )
      let v = $bp4/r^2
      set u1 = "$&v"
      let v = $bp4/r
      set u2 = "$&v"
      let v = $bp4*r
      set u4 = "$&v"
      let v = $bp4*r^2
      set u5 = "$&v"
      set l4 = ( $u1 $u2 $bp4 $u4 $u5 )
      destroy all
    end
    foreach fa $l1
      foreach fb $l2
        if $fb >= $fa
          foreach fc $l3
            if $fc >= $fb
              foreach fd $l4
                if $fd >= $fc
                  let c = 1/(2*pi*$fa)
                  alter c1 = $&c
                  let c = 1/(2*pi*$fb)
                  alter c2 = $&c
                  let c = 1/(2*pi*$fc)
                  alter c3 = $&c
                  let c = 1/(2*pi*$fd)
                  alter c4 = $&c
                  unset slv
                  unset stv
                  tran 5p 30n 0 5p
                  meas tran pk max v(out)
                  let half = pk/2
                  let dv = deriv(v(out))
                  meas tran sl find dv when v(out)=$&half rise=1
                  set slv = "$&sl"
                  noise v(out) isipm dec 20 10k 10g
                  let st = onoise_total/$slv*1e12
                  let nn = $nev + 1
                  set stv = "$&st"
                  set nev = "$&nn"
                  destroy all
                  if $stv < $best
                    set best = "$stv"
                    set bp1 = "$fa"
                    set bp2 = "$fb"
                    set bp3 = "$fc"
                    set bp4 = "$fd"
                  end
                end
              end
            end
          end
        end
      end
    end
  end
* the best set again: its floor, and whether the noise comes from rnen and rnin alone at their densities
  let c = 1/(2*pi*$bp1)
  alter c1 = $&c
  let c = 1/(2*pi*$bp2)
  alter c2 = $&c
  let c = 1/(2*pi*$bp3)
  alter c3 = $&c
  let c = 1/(2*pi*$bp4)
  alter c4 = $&c
  unset slv
  tran 5p 30n 0 5p
  meas tran pk max v(out)
  let half = pk/2
  let dv = deriv(v(out))
  meas tran sl find dv when v(out)=$&half rise=1
  set slv = "$&sl"
  if sl <= 0
    echo "Error: jitter_floor: the slope at the threshold is not positive"
  end
  destroy all
  noise v(out) isipm dec 20 10k 10g 1
  let st = onoise_total/$slv*1e12
  set stv = "$&st"
  if abs(st/$best - 1) > 1e-4
    echo "Error: jitter_floor: the best set gives $stv ps again, $best ps in the search"
  end
  let other = 100*(1 - (onoise_total_rnen^2 + onoise_total_rnin^2)/onoise_total^2)
  set otherv = "$&other"
  if abs(other) > 0.1
    echo "Error: jitter_floor: $otherv % of the noise power is not from rnen and rnin"
  end
  destroy all
  noise v(x,pin) isipm lin 1 1meg 1meg
  let enc = onoise_spectrum*1e9
  set encv = "$&enc"
  destroy all
  noise v(out) isipm lin 1 100k 100k
  let inc = inoise_spectrum*1e12
  set incv = "$&inc"
  destroy all
  let p = $bp1/1e6
  set p1v = "$&p"
  let p = $bp2/1e6
  set p2v = "$&p"
  let p = $bp3/1e6
  set p3v = "$&p"
  let p = $bp4/1e6
  set p4v = "$&p"
  set suf = _ps
  echo "$pre$suf = $stv"
  set suf = _p1_mhz
  echo "$pre$suf = $p1v"
  set suf = _p2_mhz
  echo "$pre$suf = $p2v"
  set suf = _p3_mhz
  echo "$pre$suf = $p3v"
  set suf = _p4_mhz
  echo "$pre$suf = $p4v"
  set suf = _evals
  echo "$pre$suf = $nev"
  set suf = _other_noise_pct
  echo "$pre$suf = $otherv"
  set suf = _en_check_nv_rthz
  echo "$pre$suf = $encv"
  set suf = _in_check_pa_rthz
  echo "$pre$suf = $incv"
end
.endc
.end
