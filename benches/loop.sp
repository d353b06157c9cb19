* loop: phase margin of the preamplifier's loops by Tian double injection, SiPM and bond wire attached
* run by benches/loop.tcl: it adds the corner's header and a copy of the cells in which M1's gate sits on
* xpre.m1g and M2's gate on xpre.m2g, joined to g1 and x by the bench's 0 V injection sources
* channel as in sabit_top: bias, preamp loaded by sabit_acc and sabit_comp, every supply wire, SiPM at in
* the two loops share M1 but no single wire: the Mf loop returns to in both through M1's source and
* through M1's drain, x and M2, so a break at M1's source leaves a loop closed. Nested breaks instead:
*   both  at M1's gate, nothing held: every Mf route (and the supply loop through g1), FVF loop closed
*   fvf   at M2's gate, g1 held: the FVF loop alone
*   mf    at M1's gate, x held: the Mf loop alone
.include $ROOT/benches/parts.inc
.include $ROOT/benches/top.inc
xsipm a in 0 sipm_in
* no current at `in`: the step check is its own deck (benches/loop_step.sp)
isipm 0 a dc 0
* breaks: voltage injection in series from the driving net to the gate, current injection into the net
vbrk1 xdut.xch.xpre.g1 xdut.xch.xpre.m1g dc 0 ac 0
ibrk1 0 xdut.xch.xpre.g1 dc 0 ac 0
vbrk2 xdut.xch.xpre.x xdut.xch.xpre.m2g dc 0 ac 0
ibrk2 0 xdut.xch.xpre.x dc 0 ac 0
* hold: 1 F to avss on g1 kills the Mf loop, on x the FVF loop
chg1 xdut.xch.xpre.g1 avss 1e-18
chx xdut.xch.xpre.x avss 1e-18
* 1 TOhm from every node to ground (1 pA at 1 V against the DAC's 22 nA units): without it the operating
* point of the broken circuit failed at slow_cold and in one mismatch sample (gmin and source stepping)
.option rshunt=1e12
* a first guess at four nodes of the preamplifier (x, g1, in, pout), near their rest levels: without it
* the operating point failed at ss, 1.08 V, -20 C with nominal passives (a crossing), and 100 GOhm in
* place of 1 TOhm moved the failure to slow_cold
.nodeset v(xdut.xch.xpre.x)=0.55 v(xdut.xch.xpre.g1)=0.8 v(in)=0.32 v(xdut.xch.pout)=0.55
.control
set num_threads=1
op
* threshold 30 mV below the baseline replica: the comparator stays at rest
let vthv = v(base) - 0.03
alter vvth dc = $&vthv
set pmmin = 1e9
foreach cfg both fvf mf
  alter chg1 = 1e-18
  alter chx = 1e-18
  set vs = vbrk1
  set is = ibrk1
  set na = xdut.xch.xpre.g1
  set nb = xdut.xch.xpre.m1g
  strcmp r $cfg fvf
  if $r = 0
    alter chg1 = 1
    set vs = vbrk2
    set is = ibrk2
    set na = xdut.xch.xpre.x
    set nb = xdut.xch.xpre.m2g
  end
  strcmp r $cfg mf
  if $r = 0
    alter chx = 1
  end
* voltage injection
  alter $vs acmag = 1
  alter $is acmag = 0
  ac dec 40 1k 10g
  let va = v($na)
  let vb = v($nb)
  set pv = $curplot
* current injection; i(vs) is the part that goes on into the gate side
  alter $vs acmag = 0
  alter $is acmag = 1
  ac dec 40 1k 10g
  let ib = i($vs)
  alter $is acmag = 0
* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), Tv = -v(drive)/v(load), Ti = i(drive)/i(load)
* ta: the a side drives b; tb: b drives a
  let tva = -{$pv}.va/{$pv}.vb
  let tia = (1 - ib)/ib
  let ta = (tva*tia - 1)/(tva + tia + 2)
  let tb = (1/(tva*tia) - 1)/(1/tva + 1/tia + 2)
* the loop's direction is the one in which T is positive at the low end;
* the other direction of a one-way loop gives -T/(1+2T), between -1/2 and 0
  let t = tb
  if real(ta[0]) > 0
    let t = ta
  end
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let fr = real(frequency)
  let tlf = tdb[0]
  let tmax = maximum(tdb)
* every crossing of 0 dB, either way: margin 180 + phase (continuous from the low end)
  let n = length(tdb)
  let k = 1
  let nc = 0
  let pm = 1e9
  let fc = 0
  while k < n
    let j = k - 1
    let d0 = tdb[j]
    let d1 = tdb[k]
    if d0*d1 <= 0 & d0 <> d1
      let u = d0/(d0 - d1)
      let pmk = 180 + tph[j] + u*(tph[k] - tph[j])
      let nc = nc + 1
      if pmk < pm
        let pm = pmk
        let fc = fr[j]*(fr[k]/fr[j])^u
      end
    end
    let k = k + 1
  end
  if real(t[0]) <= 0
    echo "loop $cfg: T is not positive at the low end in either direction: no margin, printed as 0"
    let pm = 0
    let fc = 0
  end
  if nc = 0
    echo "loop $cfg: |T| never reaches 0 dB from 1 kHz to 10 GHz (at most $&tmax dB): no margin, printed as 0"
    let pm = 0
    let fc = 0
  end
  let fc_mhz = fc/1e6
  echo "pm_{$cfg}_deg = $&pm"
  echo "fc_{$cfg}_mhz = $&fc_mhz"
  echo "t_{$cfg}_lf_db = $&tlf"
  echo "crossings_{$cfg} = $&nc"
  let lo = $pmmin
  if pm < lo
    set pmmin = "$&pm"
  end
end
echo "pm_deg = $pmmin"
.endc
.end
