# SABIT design notes

Each design failure met on the way: what was seen, its cause and the fix. Runs named here are
scratch ngspice runs at the stated corner on the schematic netlist, unless a bench is named.

## Preamplifier

- **Mf's current source ran out of headroom at slow_cold.** First cut: Mf's PMOS source mirrored
  directly from vbp (bias unit at Vov ~0.2 V) and M1 at L = 0.13 um, W = 20 um. At ss, 1.08 V, -20 C,
  V(g1) = V(in) + Vgs1 = 1.07 V left the PMOS source in triode and Mf's current fell to 0.6 mA.
  Cause: M1 in moderate inversion with body effect gave Vgs1 ~0.6 V, and the unit's overdrive was too
  high for a source with 0.2 V across it. Fix: M1 widened to 200 um (weak inversion, 0.75 uA/um), and
  the Mf source (MP2) mirrors a local diode MP3 run at 2 uA/um (fed 20 uA from vbn), so its vdsat is
  ~0.15 V; margin at slow_cold became +46 mV (MP2 Vds 0.200 V against vdsat 0.154 V).
- **Low-frequency Rin of 31 ohm instead of a few ohm.** M1 at L = 0.13 um had gds = 0.37 mS, which
  loads the FVF node x (vx/vin = 108 only), and Mf at L = 0.5 um has ro ~0.5 kOhm, which limits the
  boost A = gmf (Rf || ro) to ~10-18. Fix so far: M1 at L = 0.5 um (Rin at 1 MHz 19 ohm at typ). The
  boost stays limited by Mf's ro; L = 1 um for Mf gave no gain (ro rose, but the added gate capacitance
  lowered the input pole). Open: zin and tia_bw (see signoff/pending).
- **Compensation capacitor at x too large.** 150 fF at x gave 77 MHz of transimpedance bandwidth at
  typ; 54 fF gives 90 MHz at typ. With 54 fF the FVF loop alone keeps 84.7 degrees at fast_cold
  (the loop bench, `signoff run`, schematic).

## Benches

- **The headroom row read saturated while the comparator's pair was not.** The bench held `vth` at the
  frame's 0.3 V, 50 mV above the rest of `cin`, not at half a photoelectron below it, and took the
  least margin with `compose allm values $&m1 $&m2 ...`: compose reads the list as one expression, so
  a negative value was subtracted from its neighbour (0.5, -0.013, 0.2 gave 0.487, 0.2). The row
  printed 66 mV at typ. Fix: the bench sets `vth` from a 1-pe pre-run as in operation and collects the
  margins by indexed assignment (`let m[k] = ...`); at typ it now prints -42.8 mV, the comparator's
  inp-side pair device (`signoff sim signoff/sabit.toml headroom --corner typ`, schematic). Open:
  `sabit:spec:headroom`.
- **The jitter bench printed no figure.** `$&dvdd/2` substituted `$&dvdd` alone, and after the `dc`
  sweep made a new plot the vectors of the transient plot were gone ("no assignment found"). Fix:
  every value carried across analyses is computed first and kept in a `set` variable.
- **A break at M1's source read no loop at all.** The plan broke both loops at M1's source connection
  to `in`. There the Tian return ratio stayed below 0 dB at every corner (at most -9 dB at typ), so the
  margin came out undefined, while each loop alone had 85-91 degrees. Cause: the two loops do not meet
  only at M1's source. The Mf loop also returns through M1 as a common-source stage (g1 -> M1's gate ->
  x -> M2 -> in), which a source break leaves closed, and the FVF loop crosses the source in the
  other direction. Fix: nested breaks. The bench breaks at M1's gate with nothing held (every Mf route
  and the supply loop through g1, the FVF loop closed around it), and at M2's gate with g1 held (the
  FVF loop alone); the Mf loop alone (x held) is printed too. On the schematic at typ: 86.7, 86.8 and
  87.9 degrees (`signoff sim signoff/sabit.toml loop --corner typ`).
- **The offset bench drove inp from an ideal source.** Only inn came through the threshold's 1 kOhm.
  Fix: inp is swept through 1 kOhm too. At DC no gate current flows, so sigma stays 1.25 mV at typ
  (`signoff sim signoff/sabit.toml offset --corner typ`, schematic, 30 samples).
- **The comparator's input-referred noise, integrated to 10 GHz, was mostly out of band.** Integrating
  `inoise_total` of the comparator sub-bench gave 4.35 mV at typ: the input-referred density is the
  output noise over a gain that falls to +7 dB at 1 GHz and -24 dB at 10 GHz, so noise that the
  comparator never passes was counted. Fix: the bench refers the comparator's integrated output noise
  to its input through its low-frequency gain (0.12 mV at typ, gain 94), and says so in the deck.
- **ngspice's per-device noise totals are wrong for the kit's devices.** For the OSDI models (PSP
  MOS, rppd, rhigh) `onoise_total_<device>` in the noise2 plot does not equal the sum of that device's
  mechanisms: an rppd on 1 pF reported 4.40 mV, where kT/C is 64 uV and the mechanisms add up to it.
  The grand total equals the sum of all mechanisms. Fix: meas/jitter.tcl adds each device's
  mechanisms and checks the devices against the grand total to 0.1%. With the mechanisms added, the
  first cut's contributors at typ are Mf 1.37 mV, MP2 1.35, M1 0.72, MP1 (IB1) 0.71, MN2 (IB2) 0.41,
  then the bias-line rhigh R2 0.24, Rf 0.21, R1 0.20, M3 0.20, RL 0.10 and the comparator's tail
  0.11 (`signoff sim signoff/sabit.toml jitter --corner typ`, schematic). The per-device totals had
  read M3 0.45, the tail 0.38 and RL 0.24 mV.
- **A seeded noise run needs a voltage source.** A `trrandom` current source stays constant in
  ngspice 45, and `set rndseed` does not reach `trrandom`. Fix: the train's noise is a `trrandom`
  voltage driving a VCCS into the SiPM node, seeded by the run's fixed `.option seed`; the sequence
  repeats run to run. Starting it at 50 ps keeps its steps off the stop time, where `wrdata` had
  printed rows with equal times that the reader rightly refuses.

## First cut at the corners

Runs: `signoff run signoff/sabit.toml` (schematic) at the four corners of the lock.

- **Jitter: 328-427 ps against 150.** sigma_ps 375.8 (typ), 340.6 (slow_cold), 426.6 (slow_hot),
  328.5 (fast_cold); slope at threshold 4.9-6.8 mV/ns, 2.1-2.3 mV rms at `cin`. This is the
  starting point of the three attempts; none is made yet.
- **The cold corners ring.** At slow_cold and fast_cold the loop bench's break at M1's gate shows the
  supply loop crossing 0 dB near 600-700 MHz with -19 and -44 degrees, the step check grows, and
  the train's output chatters near 590 MHz and then sticks high (slow_cold after the 2-pe event,
  fast_cold after the first 1-pe event). Cause: the avdd-avss tank (MIM decoupling on the supply bond
  wires) and Mf's source on avss. Open: on-chip damping, rows `settle`, `loop_pm`, `one_pulse`.
- **The comparator's pair leaves saturation at the working threshold.** With `vth` half a
  photoelectron below the baseline, the pair's inp-side device carries most of the tail current into
  the mirror output and its Vds falls below vdsat (-42.8 mV at typ, -70.3 at slow_hot); at slow_cold
  the tail is short by 13.6 mV. The NMOS load diodes are long for matching and need a large Vgs,
  which the low common mode (`cin` ~0.25-0.32 V) leaves no room for. Open: `headroom`.
- **Input impedance and bandwidth miss at slow_hot** (38.3 ohm, 66.8 MHz): the FVF factor near 1 and
  the boost limited by Mf's output resistance, as noted above. Open: `zin`, `tia_bw`.

## Corners closed on the preamplifier

Runs: hand runs of the project's bench decks (`benches/zin.sp`, `tia.sp`, `loop.sp` through
`benches/loop.tcl`, `jitter.sp`, `power.sp`) on candidate preamplifier netlists, at the lock's corner
settings, with the comparator and coupling of the time. The figures of the design as it stands come
from `signoff run` and are in the README.

- **Mf's boost was a third of what its sizes promised.** The boost gain A = v(g1)/v(in) was 8.8 at
  slow_hot, where gmf (Rf || ro(Mf) || ro(MP2)) gives about 15. An AC current into g1 with `in` held
  read 179 ohm; with MP2 replaced by an ideal source, 583 ohm. Cause: MP2's gate sat on an RC filter
  (118 kOhm, 1.35 pF to avdd), so above 1 MHz it was held by capacitors only, and MP2's Cgd fed g1's
  swing back into its own gate: gmp2 Cgd / C(gate) ~ 29 mS x 0.09 = 2.7 mS of conductance at g1,
  more than Rf and both ro together. A bigger gate capacitor helped (MOS capacitors of 17 pF: A = 15),
  but those capacitors are noisy in inversion (PSP gives them channel and induced gate noise: 1.2 mV
  each at `cin`), and a MIM of that size is 11,000 um^2. Fix: current reuse (below), which puts the
  gate on `in`, a node held at ~15 ohm.
- **Mf's own output resistance capped the boost.** gm/gds of Mf at L = 0.5 um and 3.3 mA is about
  25. Fix: a cascode MC (800u/0.3u) on Mf's drain, its gate from a diode (MD 1u/3u) fed by one unit
  of IB1, so that Mf keeps 85-155 mV and MC 210-480 mV above vdsat at every corner. The first try
  took the cascode gate from vbn (0.51-0.56 V) and left Mf 13 mV into triode at fast_cold.
- **The transimpedance bandwidth is gm2 / C(x), not p_in.** With `in` held low, the SiPM current
  enters M1's source and charges the FVF node x until M2 answers: the bandwidth at `out` is
  gm2 / (2 pi C(x)), about 135 MHz for the 0.27 pF at x of the first cut, in series with the input
  pole 1/(2 pi |Zin| Ct). Fix: the 54 fF compensation capacitor at x is gone (the FVF loop alone has
  85-100 degrees without it), M1 is 120 um wide instead of 200 (its Cgd sits at x), and M2 and M3
  are 0.3 um long (more gm2, less gate load). tia_bw went from 66.8 to 129-167 MHz on the candidate.
- **Rin at DC.** With the cascode, the current reuse and the narrower M1, Rin at 1 MHz is 7.5-13.1 ohm
  and |Zin| at most 20.8 ohm (slow_hot) from 1 to 100 MHz, inside the R3-2 budget of 15 ohm at DC.
  Doubling IB1 (a first step, gm1 x 2) was taken back in attempt 2: with the boost restored it only
  added parallel noise.

## Jitter: three attempts

The specification's estimate: integrated `.noise` at `cin` (10 kHz-10 GHz) with the comparator's
input-referred noise, over the slope at the threshold of a 1-pe transient (`benches/jitter.sp`,
`meas/jitter.tcl`). Figures in ps; power at typ. Attempts are cumulative. Runs: hand runs of
`benches/jitter.sp` and `benches/power.sp` on each candidate, except where `signoff sim` is named.

| design | change | typ | slow_hot | power |
|---|---|---|---|---|
| first cut | | 375.8 | 426.6 | 5.56 mW |
| corners only | cascode MC, C(x) cut, M1/M2/M3 resized, IB1 x 2; MP2's gate on its RC filter | - | 529 | - |
| attempt 1 | current reuse: MP2's gate on `in` through CR (5.4 pF), its DC from the diode through R4 | 410 | 452 | 6.35 mW |
| attempt 2 | parallel terms: IB1 back to 150 uA and IB2 to 120 uA (the boost now holds Rin), R4 at 30 kOhm | 382 | 422 | 5.84 mW |
| attempt 3 | shaping and current: Rsh 10 kOhm between Mb's node and `cin` (a pole with the comparator's input), Mf 1.8 mm and MP2 1.7 mm (+13%) | 339 | 373 | 6.34 mW |
| attempt 3 with the comparator of R3-5 | the comparator's larger pair sets the Rsh pole lower | 318.9 | 360.9 | 6.42 mW |

| attempt 3, drawn and extracted (the design kept) | the core extracted, the input path's 1.04 ohm at `in`, the comparator's second round | 315.5 | 356.8 | 6.30 mW |
| attempt 3 after the fast-hot crossing (R4-3) | IB2 and MN3 on a local diode at half density, IB1 130 uA and IB2 100 uA, M2-M3 at W/L 10 and L = 0.25 um; extracted | 315.7 | 356.4 | 6.19 mW |

The rows "with the comparator of R3-5" and "drawn and extracted": `signoff sim signoff/sabit.toml
jitter --corner typ` and `--corner slow_hot` and `signoff sim ... power --corner typ` on the schematic
(slow_cold 284.4 ps and fast_cold 294.3 ps in the same way); then CI's `signoff run
signoff/sabit.toml` on a clean clone, extracted core (slow_cold 281.6 ps, fast_cold 291.3 ps).
The row after the crossing: `signoff sim signoff/sabit.toml jitter --corner C -j 2` at each corner
and `power --corner typ`, extracted core (slow_cold 282.1 ps, fast_cold 290.8 ps); "Crossings" below.

- **Attempt 1.** Reuse makes MP2 a second transconductor: A = (gmf + k gmp2)(Rf || ro), k ~ 0.7
  with CR 2.5 times MP2's gate load. Jitter fell from 529 to 452 ps at slow_hot against the same
  design without it, but MP2's drain noise did not fall as the summed gm predicts: at slow_hot MP2 and
  Mf still give 2.3 and 2.0 mV at `cin`, since the wider preamplifier (tia 121-138 MHz) integrates
  noise to a higher frequency. Its gate noise and its 5.4 pF in series with its gate at `in` are in
  the run.
- **Attempt 2.** IB1 and IB2 at twice the current had added 0.99 and 0.71 mV at `cin`. Degenerating
  them buys little: with the 0.35-0.5 V of headroom they have, a source resistor of 300 ohm takes
  off a third of their noise power, and MN2's Vds is V(in) ~ 0.3 V. Their current was the lever:
  back at 150 and 120 uA. IB1 0.70 -> 0.44 mV, IB2 0.55 -> 0.29 mV at slow_hot. The bias lines (R1,
  R2: 0.18-0.20 mV) stay as filtered; R4 went from 118 to 30 kOhm so that MP2's gate settles in
  0.2 us after power-up (at 118 kOhm the power bench still read a 10 mV error on the gate at 4 us).
- **Attempt 3.** Shaping at `cin`: a pole in front of the comparator that does not load RL (the
  tia row stays at `out`). A ladder of rppd and MIM between `out` and Cc lost half the mid-band
  signal into Cc and Mb's 1/gm; an ideal buffer with two poles at 40-120 MHz showed that shaping
  below ~120 MHz costs slope faster than noise here (592 ps at 40 MHz, 394 ps at 120 MHz, slow_hot).
  A series resistor between Mb's node and `cin` is the one that loads nothing: Rsh = 2, 5, 10, 15 and
  20 kOhm gave 431, 412, 401, 367 and 367 ps with the first-cut current; 10 kOhm keeps the 1-pe peak
  at 14.3 mV at slow_hot. The 0.65 mW left under 6.5 went into Mf and MP2 (+13%).
- **Noise sheet at slow_hot** (`signoff sim ... jitter --corner slow_hot`: 1.379 mV at `cin`, slope
  3.82 mV/ns, 360.9 ps). 150 ps allows 0.573 mV at that slope. Targets are set so that they add to it
  in quadrature.

| term | now (mV rms) | target (mV rms) |
|---|---|---|
| MP2 (Mf's source, reused) | 0.79 | 0.30 |
| Mf | 0.69 | 0.30 |
| IB1 (MP1) | 0.44 | 0.18 |
| M1 | 0.34 | 0.15 |
| IB2 (MN2) | 0.29 | 0.15 |
| M2 | 0.21 | 0.10 |
| bias-line rhigh R1, R2 | 0.18, 0.20 | 0.08 each |
| cascode bias MP4, MD | 0.19, 0.12 | 0.08 |
| comparator tail and pair | 0.19, 0.18, 0.15 | 0.15 together |
| R4, Rsh, Rf, threshold's 1 kOhm | 0.14, 0.13, 0.11, 0.11 | 0.08 together |
| all else | < 0.10 each | 0.10 |
| total | 1.379 | 0.573 |

- **Where it stands.** Every attempt met the other rows it was tried with; the design kept is
  attempt 3. The row misses by 2.4x at slow_hot. Mf and MP2 together would need 2.6x less noise
  voltage at the same bandwidth, which at the same gm/I is 7x their current; the shaping that would
  trade bandwidth for noise loses slope faster than noise on this pulse (tau1 = 1.22 ns). The row
  stays in signoff/pending with its best figure and these three attempts; the limit stands.

## Comparator at the working threshold

Runs: hand runs of `benches/headroom.sp`, `benches/offset.sp` (no mismatch) and `benches/kick.sp` on
candidate comparators, and `signoff sim signoff/sabit.toml offset --corner typ` (30 samples).

- **The pair left saturation at the working threshold.** The pair (40u/0.5u at 140 uA) ran in strong
  inversion (Vsg 0.64 V at slow_hot) on a long NMOS mirror at Vgs ~0.67 V; with `cin` at ~0.25 V there
  was no room: pair -70 mV at slow_hot, tail -13 mV at slow_cold. A wider load added offset or, long,
  a 4.5 ns delay; a PMOS second stage ran its tail out of headroom at slow_cold. Fix: a symmetrical
  OTA: the pair (120u/0.5u, weak inversion) on two NMOS diodes (16u/1u), copied 2x by M5/M6 and turned
  round by M10/M11. Pair >= +99 mV and tail >= +117 mV at every corner.
- **The trip point moved with the supply** (+2.05, +1.70, -2.48 mV nominal at slow_cold, slow_hot,
  fast_cold): the mirror node sits at avdd - Vsg(M10) while `out` trips at dvdd/2, and the drain
  mismatch across the short M10/M11 and M5/M6 followed their difference at about 25 uV per mV. Fix:
  cascodes M5c/M6c and a low-voltage cascode mirror M10c/M11c, their gates from their own 10 uA
  branches; nominal offset -0.10 to -0.23 mV at every corner.
- **With the cascodes' gain, `out` railed and the cascode gates kicked the tail** (vpc moved 80 mV,
  kick 0.76 mV, 7.7 ns delay from the rail). Fix: the cascode gates off the tail's bias node, and a
  clamp Mcl that holds `out` 0.12-0.2 V below the trip point at rest.
- **Open: delay.** 2.7 ns at 5 mV of overdrive at slow_hot against the 2 ns budget (the d1/d2 pole of
  the matched mirror gate area and ~10 uA of output current at that overdrive); the channel's 1-pe
  arrival delay grew to ~6.5 ns. It gates no row.

## Supply tank and supply ripple

Runs: `signoff sim signoff/sabit.toml settle`, `supply` and `train` at each corner.

- **Supply tank oscillation (R3-1).** 29.4 pF of MIM across avdd-avss on 2.25 nH of supply wire is a
  600 MHz tank with Q ~ 40; the channel gave back more than its losses (loop gain 1.57 at slow_cold
  from the AC power balance), so a ring grew after each event and the output stuck high at the cold
  corners. Fix: `sabit_decap` in sabit_top, a damper across avdd-avss: rppd of 0.03 squares (9.6 ohm)
  in series with 58.8 pF of MIM (twice the decoupling). The train gives one pulse per event at every
  corner.
- **Supply ripple fires the channel (R3-7), open.** With no event, 5 mV of ripple on the board's avdd
  from 20 to 400 MHz fires 17-22 pulses (extracted core, every corner). Three attempts and the
  analysis are in "Supply ripple: three attempts" below.

## Supply ripple: three attempts

Runs: `signoff sim signoff/sabit.toml supply --corner typ` for the design kept; for the attempts, the
same deck (`benches/supply.sp`, as signoff wrote it for typ) by hand with the schematic preamplifier
changed as each row says, and an AC copy of it that prints the transfer from the board's avdd to
`cin - vth` at 20, 50, 100, 200 and 400 MHz (V/V). Half a photoelectron is 7.8 mV at `cin`, so 5 mV of
ripple must meet a transfer below ~1.5 V/V at every frequency.

| design | change | V/V at 20 / 50 / 100 / 200 / 400 MHz | pulses | ripple at cin |
|---|---|---|---|---|
| kept (current reuse) | | 13.5 / 27.1 / 33.7 / 20.6 / 8.6 | 18 | 220 mV |
| attempt 1 | MP2 a plain current source: CR from MP2's gate to avdd instead of `in` | 3.5 / 6.7 / 6.7 / 6.5 / 9.6 | 26 | 132 mV |
| attempt 2 | attempt 1, and the supply tank's current cut: the decoupling a damper alone (30 ohm with 60 pF, no bare MIM) | 3.5 / 7.1 / 8.8 / 5.7 / 2.2 | 26 | 58 mV |
| attempt 3 | current reuse kept; MP2 on a local rail fed from avdd by a PMOS current source (MP3's mirror, 1700u/0.5u) with 88 pF to avss on it, MP2's bias 150 mV lower; the SiPM returned through its own bond wire to a pad on avss | 5.2 / 7.6 / 6.7 / 3.1 / 0.5 | 31 | 42 mV |
| bound (not buildable) | MP2, its bias diode, Rf and RL on an ideal rail held against avss; the SiPM returned through its own bond wire to a pad on avss | 0.21 / 0.20 / 0.17 / 0.16 / 0.13 | 0 | 1.1 mV |

- **Three paths carry the ripple.** (1) Current reuse: MP2's gate sits on `in` and its source on
  avdd, so avdd reaches the boost with MP2's gm (38 mS at typ against Mf's 67 mS): the input is held
  against a mix of avss and avdd. (2) Rf and RL, and MP2's output conductance, feed avdd into g1 and
  `out` (attempt 1 leaves 3.5 V/V at 20 MHz from these). (3) The ripple's current through the on-chip
  decoupling returns through the avss bond wires; `in` follows avss, and the SiPM's 45.9 pF to board
  ground turns that bounce into input current (0.6 V/V of avss bounce at 400 MHz in the kept design).
- **Why the attempts stop short.** Attempt 2 cuts path 3 (avss bounce 0.06 V/V at 400 MHz) but not
  path 2. Attempt 3 keeps the noise benefit of current reuse only if MP2's source is held against
  avss at signal frequencies: with 88 pF its rail is 18 ohm at 100 MHz against 1/gm = 26 ohm, so MP2
  is half degenerated there, and the rail still carries Rf's and RL's paths. The bound shows what
  would hold: a rail for MP2, Rf and RL (4.5 mA at typ) that is held against avss from ~1 MHz to 400
  MHz while isolated from avdd by about 30x. On chip that is either a capacitor well above 300 pF
  (some 200,000 um^2 of MIM, twenty times the core) or a regulator whose loop reaches past 400 MHz;
  a series element with its drop would also cost the 200 mV that MP2 has at slow_hot. Moving Rf and RL
  off avdd onto avss-referenced current sources costs about 1.2 mA (7.7 mW against the 6.5 mW row).
- **Where it stands.** Every attempt also misses the row, and attempts 1 and 2 give up current reuse
  (jitter). The design kept is the current one, 17-22 pulses (extracted, signoff run); the row stays in
  signoff/pending with its best figure and these attempts. At 33.7 V/V (100 MHz, typ), 0.23 mV of ripple on
  the board's avdd reaches the threshold: the board must hold its analog rail well below that from 20
  to 400 MHz, which the datasheet states.

## The drawn core

Runs: `signoff run signoff/sabit_preamp.toml` and `signoff run signoff/sabit_comp.toml` (drc, lvs,
pex and their rows, extracted), `make layout`, `make extracted`.

- **The schematics held estimated wire loads,** which LVS reads as ideal elements that cannot be
  drawn. Fix: once drawn, the preamplifier and comparator schematics lost their Cw loads; the
  extraction supplies them.
- **The extracted channel took hours.** Magic gives one device a finger: ~700 PSP instances in the
  preamplifier alone, and a whole `signoff run` passed 25 minutes inside its first benches. Fix:
  `layout/merge_fingers.tcl` merges fingers with the same nets and sizes into one device of ng
  fingers with their junctions summed (all of Magic's capacitors kept), and `signoff/sabit.toml` names
  the merged netlist as each drawn cell's `extracted`. The pe1 bench at slow_hot runs in 21 s.
- **Device probes do not reach an extracted cell** (its devices are renumbered and split). Fix: the
  headroom and zin benches read each device through a shadow: one finger at the leaf's finger size,
  its four terminals driven by ideal bench sources to the channel's net voltages. On the schematic
  the shadows give the preamplifier margins the probes gave, to the printed digits (`signoff sim ... headroom --corner
  slow_hot`).
- **The loop bench's breaks found one M1 and one M2;** the extraction has 24 and 2 fingers, with drain
  and source in either order. Fix: benches/loop.tcl moves the gate of every device between the same
  nets.
- **R2-4.** From the drawn squares and vias (0.088 ohm/sq on metal2-5, 9 ohm a via cut; wcs 0.103 and
  20): the input path from the pad to M1's sources 0.63 ohm (0.74 wcs) and to Mf's gates 0.89 ohm
  (1.04 wcs), Mf's gate poly 0.07 ohm, g1 from MC's drains to M1's gates 1.97 ohm (2.31) and from
  MP2's drains 2.30 ohm (2.70), nf 0.39 ohm (0.46), Mf's source line 0.17 ohm (0.20). The input path's
  1.04 ohm is in series at `in` in every bench that uses benches/top.inc. Left out, by estimate: g1's
  2.7 ohm with its ~1 pF is a pole near 60 GHz; Mf's source line degenerates gmf by gmf x 0.2 ohm ~ 1.4%.
- **Area.** The core is 8,648 um^2 (preamplifier) + 1,978 um^2 (comparator) = 10,626 um^2 against the
  8,000 um^2 target: CR (3,600 um^2 of MIM) and the cascode MC came with the jitter attempts.

## Crossings

Run: `make crossings` (`signoff run crossings/sabit_crossings.toml -j 2` after `make netlists layout
extracted`; the preamplifier and comparator extracted, signoff labels the mixed run "on the schematic"),
once, outside CI: ss_cold (ss, 1.08 V, -20 C, nominal passives), ff_hot_low (ff, 1.08 V, 85 C), ss_bcs
(ss, 1.08 V, 85 C, resistors and capacitors bcs), ff_wcs (ff, 1.32 V, -20 C, wcs), each block's
shortest benches.

First run, the design before R4-3 (worst of the four only):

| row | limit | worst | where | state |
|---|---|---|---|---|
| zin (ohm) | <= 25 | 24.6 | ss_bcs | met, 0.4 ohm to spare |
| tia_bw (MHz) | >= 100 | 110.6 | ss_bcs | met |
| loop_pm (deg) | >= 50 | 60.2 | ff_wcs | met |
| pe_peak (mV) | >= 10 | 12.9 | ff_hot_low | met |
| base_track (mV) | <= 1 | 0.004 | ff_hot_low | met |
| headroom (mV) | >= 0 | -38.6 | ff_hot_low | missed |
| kick (mV) | <= 1 | 0.53 | ss_cold | met |

Second run, after R4-3 with the diode Mb still in the coupling (SIGNOFF PASS, 7 of 7 rows):

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | state |
|---|---|---|---|---|---|---|
| zin (ohm) | <= 25 | 15.40 | 20.59 | 23.28 | 12.74 | met |
| tia_bw (MHz) | >= 100 | 169.9 | 141.4 | 134.4 | 177.7 | met |
| loop_pm (deg) | >= 50 | 58.6 | 57.8 | 59.9 | 56.5 | met |
| pe_peak (mV) | >= 10 | 14.79 | 13.90 | 14.23 | 16.08 | met |
| base_track (mV) | <= 1 | 0.0003 | 0.0039 | 0.0004 | 0.0022 | met |
| headroom (mV) | >= 0 | 88.2 | 12.2 | 78.2 | 60.1 | met |
| kick (mV) | <= 1 | 0.529 | 0.224 | 0.394 | 0.465 | met |

Headroom at ff_hot_low by device (mV): M1 59.0, M2 22.9, Mf 137.1, MC 12.2, IB1 312.7, IB2 17.7,
MP2 402.5, comparator pair 32.3 and 18.4, tail 353.0.

Third run: the restorer (R4-2) and C1b in place, the preamplifier's fingers merged into ng devices
(`make crossings` on d4021de's design; SIGNOFF PASS, 7 of 7 rows):

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | state |
|---|---|---|---|---|---|---|
| zin (ohm) | <= 25 | 15.66 | 20.78 | 23.48 | 13.07 | met |
| tia_bw (MHz) | >= 100 | 174.5 | 143.3 | 136.6 | 182.0 | met |
| loop_pm (deg) | >= 50 | 59.3 | 58.1 | 60.1 | 57.5 | met |
| pe_peak (mV) | >= 10 | 17.10 | 15.61 | 16.06 | 18.51 | met |
| base_track (mV) | <= 1 | 0.064 | 0.351 | 0.186 | 0.140 | met |
| headroom (mV) | >= 0 | 88.2 | 12.2 | 78.2 | 60.1 | met |
| kick (mV) | <= 1 | 0.642 | 0.205 | 0.466 | 0.553 | met |

Headroom at ff_hot_low by device (mV): M1 59.0, M2 22.9, Mf 137.1, MC 12.2, IB1 312.7, IB2 17.7,
MP2 402.5, comparator pair 32.2 and 17.2, tail 353.6; `base` sits at 0.180 V there.

Fourth run, the design as it stands (run X): every drawn leaf as Magic extracts it, the preamplifier's
identical fingers folded, N = 8 on RL 2.0 kOhm, IB1 140 uA, and two more crossings, fast and hot at
both supplies with fast passives (`signoff run crossings/sabit_crossings.toml -j 4` after `make netlists
layout extracted`, on 1c3d448; SIGNOFF PASS, 7 of 7 rows):

| row | limit | ss_cold | ff_hot_low | ff_hot_low_bcs | ff_hot_high_bcs | ss_bcs | ff_wcs | state |
|---|---|---|---|---|---|---|---|---|
| zin (ohm) | <= 25 | 16.43 | 21.46 | 22.48 | 21.72 | 23.96 | 13.23 | met |
| tia_bw (MHz) | >= 100 | 167.4 | 135.9 | 132.5 | 131.7 | 129.9 | 178.1 | met |
| loop_pm (deg) | >= 50 | 58.4 | 59.1 | 60.6 | 60.8 | 61.8 | 54.6 | met |
| pe_peak (mV) | >= 10 | 16.73 | 14.96 | 14.86 | 16.18 | 15.13 | 18.05 | met |
| base_track (mV) | <= 1 | 0.061 | 0.343 | 0.400 | 0.431 | 0.166 | 0.138 | met |
| headroom (mV) | >= 0 | 88.6 | 13.9 | 14.1 | 9.4 | 81.5 | 60.8 | met |
| kick (mV) | <= 1 | 0.664 | 0.213 | 0.201 | 0.198 | 0.488 | 0.575 | met |

Headroom by device (mV), ff_hot_low / ff_hot_high_bcs: M1 61.1 / 53.9, M2 21.7 / 28.0, Mf 141.4 /
136.5, MC 13.9 / 21.2, IB1 304.2 / 547.3, IB2 17.2 / 23.0, MP2 394.1 / 627.8, comparator pair 32.3 and
17.9 / 24.6 and 9.4, tail 349.0 / 573.9; `base` sits at 0.182 V fast and hot at 1.08 V.

- **Fast and hot at 1.08 V, IB2 and M2 left saturation** (first run: IB2 -38.6 mV, M2 -11.7 mV;
  every other device >= +15 mV). Cause: their drains are `in`, which sits at Vgs(Mf), 236 mV there
  (fast, hot devices); IB2 (1u/1u units at 10 uA) had a vdsat of 274 mV and M2 (2u/0.3u at 41 uA)
  247 mV. V(in) has a window: above vdsat of IB2 and M2, below V(x) - vdsat(M1) = Vgs(M2) -
  vdsat(M1); at ff_hot_low M1 and M2 together had 88 mV, so V(in) could not simply be raised.
  Fix (kept): IB2 and the Mf-source feed MN3 on a local diode MN5 (2u/1u at 10 uA, half the bias
  unit's current density), fed by MP5, a PMOS unit drawn as the last finger of the MP1 array; R2 and
  C2 filter its line (the `vbn` port is no longer used). IB2's vdsat falls by ~55 mV. M2 and M3 at
  W/L 10 (2.5u/0.25u and 37.5u/0.25u, not 2u/0.3u and 30u/0.3u): M2's vdsat falls by ~35 mV, and
  the shorter L's higher threshold gives back part of V(x) for M1. IB1 130 uA and IB2 100 uA (M2
  still 30 uA) for the noise below. Power 6.19 mW at typ.
- **Try 1: IB2 at half density alone** (IB1 150, IB2 120 uA; M2 unchanged). IB2 +16.9 mV at
  ff_hot_low, M2 still -3.1 mV, and jitter 372.1 ps at slow_hot against 367.2 ps for the design before
  (schematic): IB2's larger gm raised its own noise at `cin` from 293 to 328 uV and passed more of
  R2's, 200 to 239 uV. Fix: IB1 and IB2 lowered by 20 uA each (M2's current kept): 130 and 100 uA
  give back 7.2 ps; gm1 RB1, and so Rin, holds with M1 near weak inversion.
- **Try 2: M2 and M3 at L = 0.2 um** (same W). M2 +15.4 mV and M1 +99 mV at ff_hot_low, but the
  transimpedance widened to 160 MHz at slow_hot and carried more of Mf's and MP2's noise (jitter +4 ps
  over try 1, 376.1 ps with IB1 150), and the kit's generator draws each finger's gate contact pad
  0.43 um wide at the 0.58 um pitch of L = 0.2: 0.15 um of metal1 between pads (DRC M1.b, 66
  errors in the M2-M3 array). Fix: L = 0.25 um (0.63 um pitch) at W/L 10: M2 +22.9 mV, M1 +59 mV.
- **Try 3: a narrower Mf** (1500 um instead of 1800, with try 1). V(in) +12.5 mV at ff_hot_low, but
  M1 lost 30 mV of its margin with it and jitter rose to 375.5 ps at slow_hot. Not kept.
- **Try 4: the bias's NMOS unit at 2u/1u** (in sabit_bias, so that IB2 and MN3 need no diode of
  their own). Its 60 uA sink into the vbp diode moved with it: IB1 +4.6 % at slow_hot, and with it
  every vbp copy in the comparator and the coupling; M2 ran at 42 uA. Not kept: the local diode
  leaves the bias alone.
- **Levers measured and left unused** (schematic, slow_hot, on try 2's design): an RC filter on the
  cascode gate vcf (118 kOhm to C6) -3.5 ps, R2 twice as long -2.2 ps, R1 twice as long -1.5 ps, a
  54 fF MIM at x -3.3 ps (tia_bw 145 MHz), C6 at 30 x 30 um -3.8 ps.
- **Cost: loop margin.** The least phase margin fell by ~6 degrees at every corner (62.6 to 56.9 at
  typ, extracted; least of the 30 mismatch samples at typ 60.3 to 52.9). On the schematic at typ
  (`signoff sim ... loop --corner typ --schematic --samples 0`): 68.1 before, 62.0 now; 64.1 with
  IB1 and IB2 back at 150 and 120 uA, 65.3 with M2-M3 back at 2u/0.3u: both changes take a share.

Runs for the tries: `signoff sim signoff/sabit.toml jitter --corner slow_hot --schematic`, `tia`,
`zin` and `loop` likewise, with each candidate's preamplifier netlist in place of xschem's, and the
headroom bench's shadow devices in an operating-point deck at ff_hot_low and the lock's corners.

Figures of the design kept at the lock's corners (extracted core; `signoff sim signoff/sabit.toml
BENCH --corner C -j 2`, one bench and corner at a time; typ, slow_cold, slow_hot, fast_cold):

| bench: figure | typ | slow_cold | slow_hot | fast_cold | before R4-3 (README) |
|---|---|---|---|---|---|
| zin: zin_max_ohm | 16.47 | 14.70 | 20.73 | 14.29 | 16.9 / 15.4 / 21.1 / 14.7 |
| tia: bw_mhz | 161.2 | 173.1 | 142.8 | 170.4 | 144.4 / 151.9 / 128.3 / 153.9 |
| pe1: peak_mv | 15.47 | 15.10 | 14.77 | 15.48 | 15.2 / 14.9 / 14.3 / 15.2 |
| loop: pm_deg | 56.9 | 57.1 | 56.7 | 60.3 | 62.6 / 63.3 / 62.2 / 65.9 |
| headroom: margin_mv | 67.9 | 87.8 | 78.9 | 59.3 | 80.7 / 97.5 / 46.3 / 66.1 |
| jitter: sigma_ps | 315.7 | 282.1 | 356.4 | 290.8 | 315.5 / 281.6 / 356.8 / 291.3 |
| kick: kick_mv | 0.454 | 0.565 | 0.471 | 0.424 | 0.45 / 0.57 / 0.47 / 0.42 |
| settle: tau_ns | 1.30 | 1.58 | 1.50 | 1.24 | 1.31 / 1.58 / 1.47 / 1.22 |
| settle: supply_loop_gain | -0.059 | -0.086 | -0.111 | 0.021 | -0.066 / -0.095 / -0.113 / 0.003 |
| train: wrong_pulses (noisy) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 |
| train: tot_1/2/3_ns | 9.44 / 14.20 / 16.02 | 11.35 / 15.56 / 17.27 | 10.55 / 15.36 / 17.22 | 8.27 / 13.14 / 14.92 | 9.82 / 14.50 / 16.30 at typ |
| train: delay_1pe_ns | 7.31 | 7.16 | 7.75 | 7.12 | 7.37 at typ |
| power: p_mw | 6.19 | | | | 6.30 |

The same runs' 30-sample mismatch rows at typ: tia_bw_mismatch 142.7 MHz, loop_pm_mismatch 52.9
deg, headroom_mismatch 44.1 mV (least of 30).
The planted fault `tests/faults/mf_source_double.patch`, applied to a copy and rebuilt: power 9.56 mW
at typ (`signoff sim ... power --corner typ`), caught; `signoff run signoff/sabit_preamp.toml -j 2`:
SIGNOFF PASS (drc, lvs, pex, zin 23.1 ohm at its worst corner, the layout fault caught by lvs).

## The real-number model

Runs: `signoff sim signoff/sabit.toml model --corner C` at each corner (the command bench
`benches/model.tcl`: block runs, fits, the model's and the transistors' 1-pe events, the dark-count
run), one corner at a time; the figures are in README.md's results table.

- **Comparator fitted on steps.** Fitted on overdrive steps from saturated states, the comparator
  model put the 1-pe trailing edge 0.4-0.7 ns late (ToT +5 to +12 %): in the channel its output never
  reaches the rail, and the slow trailing edge rides its DC transfer. Fix: the output follows the
  inverse of its DC table at a tanh-limited rate, behind an input lag, fitted on the front end's own
  1, 2 and 4 pe pulses; the fitted model gives the transistors' output edges within 0.05-0.07 ns rms.
- **The comparator's block run drove `cin` from an ideal source.** The pair's input capacitance and
  its kick then had no source impedance to work against, unlike the channel, where `cin` hangs on Rsh
  (10 kOhm) from Mb's node. Fix: `benches/model_cmp.sp` drives the model's own Mb node (the trace's
  `pb`) and feeds `cin` through Rsh as fitted; pb itself, on Cc into the preamplifier's ~1 kOhm output,
  is about 1.5 kOhm at 100 MHz. The rows moved from 0.07-1.56 % to 0.87-2.01 % (model_delay) and from
  0.40-1.61 % to 0.29-2.85 % (dark_peak); the fit is now on the input the channel gives.
- **Threshold from the pre-run.** The pre-run's peak (comparator saturated, 15.1 mV) differs from the
  peak in the run (13.4 mV): the pair's input capacitance falls from 0.34 to 0.18 pF as `cin`'s side
  takes the tail current. With one fixed capacitance the model's threshold came out 0.8 mV off. Fix:
  the input capacitance against the pair's differential voltage, from AC runs in nine states.
- **The bootstrap form of that capacitance.** Moving the common source by beta(vd)(cin - vth) gave a
  capacitance C2(1 - beta + vd beta'), not the measured C2(1 - beta), and the pre-run peak came out
  10 % high (16.6 mV). Fix: a nonlinear capacitance, i = C(vd) dv/dt, fitted directly.
- **The tanh fit extrapolated.** Within +-50 mV the capacitance data are nearly linear, so the fitted
  width ran to its limit and the capacitance went negative beyond +100 mV. Fix: data to +-100 mV, and
  the fit keeps the capacitance above a fifth of its resting value.
- **Histogram bin.** With 0.1 ns bins the first peak scattered +-0.41 ns (1 sigma, bootstrap), about
  4 % of the ToT, since noise spreads the 1-pe ToT by about 0.9 ns rms; the bin alone moved
  dark_peak_err from 0.2 to 5 %. Fix: 0.5 ns bins, about half that spread; scatter +-0.09 ns.
- **Run time.** The first model took about 110 us a fine step in Icarus: 137 s for the dark-count
  run. Fix: the preamplifier stepped exactly by its modes, derivatives written out, a binary-search
  table, a 100 ps fine step (an exponential step where the comparator is stiff) and noise poles with
  an exact discrete variance: 33-42 s. 25 and 100 ps fine steps agree within 2 ps on the 1-pe edges.
- **Icarus 13 trap.** Passing an array element as the `output` argument of an automatic task crashes
  vvp (`vvp_vector4_t::copy_from_big_`), and `$display` output before the crash is lost. The model
  writes into temporaries and assigns them.
- **Left out.** Noise between events is not simulated (the channel is at rest and the model jumps
  the idle time); the bench prints the expected number of noise triggers in that time instead: 0.11
  at typ, 2.5 at slow_hot, 0.44 at slow_cold, 0.02 at fast_cold over the 10 ms run.

## The decoupling leaf and the supply bench's time high (R4-4, R4-5)

Runs: `signoff sim signoff/sabit.toml settle`, `power`, `train` and `supply --corner typ -j 1`, before
and after; `signoff sim signoff/sabit.toml supply --corner C -j 1` at each corner; `make supply-curve`.
Extracted core (sabit_preamp and sabit_comp), the other leaves schematic.

- **Devices in a SPICE level (R4-4).** `spice/sabit_top.spice` held the decoupling's 12 MIMs and its
  rppd damper as a subcircuit, and the two dvdd-dvss MIMs as device lines. Fix: the leaf
  `xschem/sabit_decap.sch` (ports avdd avss dvdd dvss) holds the same devices and sizes with their
  reasons; sabit_top only instantiates it, and the settle bench measures it alone with its dvdd-dvss
  MIMs shorted. Nothing moved at typ: settle tau_ns 1.31 (decayed), supply_loop_gain -0.0658, power
  6.3003 mW, train wrong_pulses 0, ToT 9.8179 / 14.501 / 16.297 ns, delay_1pe_ns 7.3718, the same
  digits before and after.
- **A latched output read as one pulse (R4-5).** The supply bench counted rising edges of `out`; from
  50 MHz up, 5 mV of ripple leaves `out` high from 30-130 ns after the ripple starts to the end of the
  run (at 200 and 400 MHz within the first cycles), so a dead channel scored one pulse. Fix: the bench
  also prints `ripple_high_frac`, the largest share of a run's window that `out` is high, and the row
  `supply_rejection_high` holds it at 0. The window starts with the ripple, 20 ns after the
  transient's start from the operating point, and ends with the run. With the ripple now starting
  at 20 ns, slow_hot counts 21 pulses (22 in the last whole signoff run, ripple from 0); the other
  corners count what they did.

| corner | ripple_pulses | ripple_high_frac | high at 20 / 50 / 100 / 200 / 400 MHz |
|---|---|---|---|
| typ | 18 | 0.943 | 0.568 / 0.635 / 0.846 / 0.943 / 0.935 |
| slow_cold | 19 | 0.944 | 0.585 / 0.638 / 0.833 / 0.942 / 0.943 |
| slow_hot | 21 | 0.914 | 0.570 / 0.614 / 0.796 / 0.896 / 0.914 |
| fast_cold | 17 | 0.958 | 0.561 / 0.646 / 0.873 / 0.948 / 0.958 |

- **The board's budget.** `make supply-curve` (the supply bench's AC run at typ and slow_hot,
  `doc/data/supply_transfer.csv`, `doc/img/sabit_supply.png`): |H| from the board's avdd to
  `cin - vth` peaks at 36.3 V/V at 105 MHz (typ) and 37.5 V/V at 95 MHz (slow_hot), so 0.24 mV and
  0.22 mV of ripple there reach half a photoelectron (8.80 and 8.24 mV); before the restorer and C1b,
  31.5 V/V at 95 MHz and 32.3 V/V at 87 MHz. Both rows stay open with the attempts of "Supply ripple:
  three attempts".
- **With the restorer, out follows the ripple** (run C: CI's `signoff run`, the restorer and C1b in
  place). From 20 to 200 MHz `out` now gives one pulse a cycle or fewer and returns low between them,
  where it latched before; at 400 MHz it stays low. The runs do not separate the cause; a reading: the
  restorer's gain stage has its pole at a few MHz and so answers the mean of the ripple at pb, where
  the diode rectified each cycle and pulled the baseline below the threshold. Both rows stay missed:

| corner | ripple_pulses | ripple_high_frac | high at 20 / 50 / 100 / 200 / 400 MHz | ripple at cin (mV) |
|---|---|---|---|---|
| typ | 41 | 0.645 | 0.645 / 0.523 / 0.462 / 0.332 / 0 | 188.9 |
| slow_cold | 35 | 0.691 | 0.691 / 0.532 / 0.469 / 0.173 / 0 | 215.4 |
| slow_hot | 26 | 0.609 | 0.609 / 0.498 / 0.363 / 0.040 / 0 | 177.0 |
| fast_cold | 41 | 0.671 | 0.671 / 0.543 / 0.498 / 0.440 / 0 | 184.4 |
## Jitter floor and timing curve (R4-1)

`benches/jitter_floor.sp` (ngspice alone, ideal elements, 85 C): the bench SiPM and bond wire into
Rin = 20 ohm, e_n in series and i_n across the input from two noise resistors read through noiseless
controlled sources, four real poles placed by a grid search, threshold at half the shaped 1-pe peak.
`make jitter-floor` (the jitter bench at slow_hot, extracted core, then the deck):

| case | e_n (nV/rtHz) | i_n (pA/rtHz) | poles (MHz) | sets tried | floor (ps) |
|---|---|---|---|---|---|
| (a) ideal, 6.5 mW: 5.147 mA in an NMOS and a PMOS at gm/I = 25 /V, k = 1 | 0.223 | 5 | 200, 200, 238, 238 | 280 | 140.1 |
| (b) the design's own, slow_hot (fit over 10-300 MHz, within 6.8 %) | 0.707 | 7.69 | 100, 141, 141, 168 | 435 | 332.1 |

The jitter bench gives 353.8 ps at slow_hot in the same run: the channel's shaping is within 7 % of
the best four real poles for its own input noise, and the distance to 150 ps is in that noise, e_n 3.2
times and i_n 1.5 times the ideal front end's. Rin from 17 to 25 ohm moves (a) from 140.09 to 140.40
ps and (b) from 334.06 to 333.90 ps (hand runs of the deck with rin changed, on the e_n and i_n of the
design before the restorer, 0.704 nV/rtHz and 7.87 pA/rtHz). The table is the committed record
(`doc/data/jitter_floor.csv`), on the design with the restorer and C1b.

`make timing-curve` (bench timing: the jitter deck with npe photoelectrons in its timed transient,
noise and threshold those of one; extracted core), rms jitter in ps:

| photoelectrons | 1 | 2 | 3 | 5 | 10 | 20 |
|---|---|---|---|---|---|---|
| typ | 314.5 | 171.4 | 134.6 | 104.4 | 78.0 | 60.1 |
| slow_hot | 353.8 | 197.6 | 156.5 | 122.3 | 91.6 | 71.3 |

- **`save` stops `.noise`.** `save out`, to keep the search's transients small, left `.noise` with "no
  data saved for Noise analysis; analysis not run". Fix: no `save`; each set's plots are destroyed and
  the search keeps its state in control variables.
- **`meas ... deriv` is not supported in a control block** (ngspice 45). Fix: `let dv =
  deriv(v(out))`, then `meas tran sl find dv when v(out)=LEVEL rise=1`. A measure's vector lives in
  its transient's plot and is out of reach after `.noise`: each is copied to a string at once.
- **Poles placed for each pulse size.** A first version of the deck placed the poles again for 2 to
  20 pe (a hand run, e_n and i_n of slow_hot): beyond 1 pe the best sets ran to the grid's ends (one pole at 35 MHz, the others at 4.5 GHz),
  and at 20 pe floor (b) came out 60.9 ps with those poles and 73.7 ps with the 1-pe poles, against
  the channel's 69.4 ps at the time: neither bounds a channel with one shaping. Fix: the floor is stated at 1 pe,
  where the row is, and the timing plot draws it as lines at that level.
- **The fit's band.** Over 1-100 MHz the two-term model misses the input-referred noise by 73 %: the
  coupling's high-pass and flicker noise raise it below 10 MHz. 10-300 MHz holds 90 % of the noise
  power at `cin` at slow_hot and fits within 7.8 % (20-200 MHz: within 1.9 %, e_n 0.705 and i_n 7.55,
  but 79 % of the power). These from the slow_hot run's spectrum, fitted and integrated by hand.
- **`signoff sim` exits 1 while the jitter row is missed.** `make jitter-floor` stopped after the
  bench. Fix: exit 1 is taken only with the post script's output written, and
  records/jitter_floor.tcl fails on a run that did not complete.

## Recovery after large events (R4-2)

Runs: the recovery bench (`benches/recovery.sp` with `meas/recovery.tcl`; `signoff sim signoff/sabit.toml
recovery --corner C`), and hand runs of the same deck, as signoff wrote it at each corner, on candidate
`sabit_acc` netlists; DC and AC runs of the coupling alone (sabit_bias, sabit_acc, the comparator as its load,
pout from a source through 1 kOhm). Extracted preamplifier and comparator, the coupling a schematic.

- **A large event blinded the channel** (the review's finding, reproduced at typ): after 20 pe `cin` rose
  11.5 mV above its rest 32 ns after the event and decayed with ~50 ns; a 1-pe event needed 80 ns after
  20 pe and 120 ns after a clipped 200 pe to give its own pulse, and 200 ns after them its ToT was 2.5 %
  and 8.7 % short. Cause: a pulse cuts the diode Mb off, and its 4.7 uA source recharges Cc for as long
  as the pulse lasts (I T / Cc, ~20 mV for 15 ns); that charge comes back as the overshoot, and the diode
  takes it back with its own small-signal time constant.
- **Fix: a baseline restorer in place of the diode.** A small pull-up (Ms1, Ms2: 0.3 uA) against a
  pull-down Mb whose gate g is driven from pb - base by a PMOS pair with a gain of ~18 (Rg across a
  low-voltage cascode mirror Mn1/Mn2; g = d at rest, so no current flows in Rg and the rest level carries
  no systematic offset: |V(pb) - V(base)| 0.06-0.20 mV at the four corners, hand runs). During a pulse only
  the pull-up recharges Cc, some fifteen times less than before; above rest Mb turns on exponentially in
  18 (pb - base). At rest the loop is a first-order high-pass of 2.9-5.3 MHz, about where the diode's was.
  The former replica Mbr on its own source is now the level the loop holds pb at, so `base` is what sets
  the rest level. The restorer draws ~21 uA (its 19 uA tail, its cascode bias and pull-up) where the
  diode's source drew 4.7 uA.
- **First cut of the restorer: the gain held by the mirror's output resistance.** Without the cascode,
  Mn2 in weak inversion at Vds 0.28 V had ro of only 0.2-0.4 MOhm, so Rg above ~0.5 MOhm added little: a
  gain of ~12 with a 0.42 uA pull-up. Overshoot P (the pull-up's charge) and recovery time tau trade
  against each other, P tau = T (I/gm)(Mb) / A for a pulse of length T whatever Cc and the pull-up
  current, so that cut met the rows with no margin: fast and cold, the 1-pe event after 20 pe fired at
  50 ns but not at 45, and after the fast-hot crossing's preamplifier (R4-3) at 55 ns only. A
  self-cascoded mirror moved the rest level by 3.9 mV and gained nothing. Fix: the cascoded mirror.
- **Mb conducts in reverse below avss.** A clipped event takes pb to -0.27 V, where Mb (gate on g,
  which sits at avss) turns on with its source on pb. Wide Mb in deep weak inversion (6u/1u) added
  8 mV to the overshoot after 200 pe; Mb is long and narrow (0.8u/4u, moderate inversion), which costs
  gm/I and so gain in the loop.
- **A steered pull-up made it worse.** The pull-up was taken from the pair's base side (Mn3 on d taking
  back what the pair steers), so that a pulse turned both pull-up and pull-down off. g then sat on its
  rail through the pulse and came back in ~30 ns, while the pull-up, now twice the pull-down's rest
  current, ran alone: +10 mV after 20 pe and the recovery rang. Dropped.
- **g's return from its rail made a late overshoot.** With the cascode and the gain stage at 9.4 uA,
  g (the gain node, ~80 fF on ~0.5 MOhm) took ~40-60 ns to come back from avss after a large event, and
  the pull-up ran alone meanwhile: the baseline peaked ~5 mV high 30-40 ns after the pulse, so the 1-pe
  event fired at 30-40 ns and again from 55 ns after 20 pe but not at 45-50 ns (fast_cold), and not at
  60-70 ns after 200 pe (typ). Fix: the gain stage at twice its current (tail 19 uA, pair 40u/0.5u to
  stay in weak inversion, Rg halved for the same gain): g returns twice as fast, and no hole is left in
  the sweep.
- **The preamplifier's own tail after a clipped event.** `pout` stayed ~1.5-3 mV low for several hundred
  ns after 200 pe: the event kicks the filtered bias line vbpf of IB1 through MP1's Cgd from x, and it
  settles through R1-C1, IB1 (and M3's current) with it. The restorer follows ~0.5 mV behind at 200 ns,
  and a 1-pe ToT moves ~2.4 ns per mV of baseline at the half-photoelectron threshold: the ToT 200 ns
  after 200 pe came out 5.9 % short at slow_hot. A stiff vbp (an ideal 100 pF on sabit_bias's output)
  changed nothing (6.0 %), R1 halved made it worse (8.6 %); C1 doubled (C1b, a second 30x30 um MIM) gave
  1.1 %. Fix: C1b in the preamplifier, drawn.
- **Figures of the design kept** (hand runs of the bench deck at each corner, extracted core; `signoff
  run` gives the rows): least spacing after 20 pe 30 ns at every corner, after 200 pe 50, 50, 50, 70 ns
  (typ, slow_cold, slow_hot, fast_cold; at fast_cold the 1-pe event at 50 and 60 ns falls within 22 ns of
  the 200-pe pulse's end); ToT 200 ns after them within 0.4 % and 1.5 %.
- **Held** (run C: CI's `signoff run signoff/sabit.toml` on a clean clone, extracted core; typ,
  slow_cold, slow_hot, fast_cold). The recovery rows: least spacing 30, 30, 30, 30 ns after 20 pe and
  50, 50, 50, 70 ns after a clipped 200 pe; the ToT 200 ns after them 0.26, 0.31, 0.49, 0.19 % and
  0.65, 0.93, 1.33, 0.37 % from the lone 1-pe ToT (10.88, 12.80, 11.76, 10.03 ns). The rows met
  before, against the design before the restorer (the table under "Crossings"): pe_peak 17.61, 17.40,
  16.54, 17.92 mV (was 15.47, 15.10, 14.77, 15.48: the restorer loads pb less than the diode did);
  tia_bw 163.7, 178.6, 145.9, 171.1 MHz; zin 16.71, 14.95, 20.88, 14.66 ohm; loop_pm 57.5, 57.9,
  57.0, 61.4 deg; headroom 67.9, 87.8, 78.9, 59.3 mV; base_track 0.151, 0.055, 0.124, 0.199 mV (the
  restorer's rest error, where the diode and its replica matched within 0.004 mV); kick 0.534, 0.672,
  0.532, 0.508 mV; settle 1.63, 1.14, 3.26, 1.60 ns (decayed); supply_loop -0.047, -0.071, -0.105,
  0.040; train 0 wrong pulses, ToT rising, at every corner; power 6.06 mW at typ (was 6.19). Mismatch
  at typ, least of 30: tia_bw 144.9 MHz, loop_pm 53.3 deg, headroom 39.6 mV; offset sigma 0.91 mV.
  Jitter 314.5, 283.9, 353.8, 290.1 ps (open, out of reach). The model's rows: model_delay 6.05,
  6.83, 6.39, 5.74 % and dark_peak 6.21, 3.42, 4.48, 6.13 %, within 10 % but larger than the diode's
  0.9-2.0 % and 0.3-2.9 %: the model leaves the restorer's gain-stage pole out (below).
- **What the rows do not show: the 1-pe pulse rides on the returning baseline** (run P: `make plots`,
  the recovery bench at typ, extracted, its runs read by `doc/plots.py`). The baseline when the 1-pe event
  starts is +3.29 mV at 50 ns after 20 pe and peaks at +3.64 mV at 60 ns (the aim was about 2 mV at
  50 ns); after a clipped 200 pe +4.45 mV at 70 ns. The 1-pe event has its own pulse, as the rows say,
  but 4.6-6.8 ns long instead of 10.9 (2.2-3.6 ns after 200 pe, at 50-70 ns) and its edge 1.0-1.6 ns
  late (1.9-2.5 ns after 200 pe); at 200 ns both are back within 0.6 %. A lone photoelectron overshoots
  by 1.8 mV 42 ns after it (10 % of its peak): the high-pass's return of the pulse's area, spread over
  the loop's time constant (a longer one lowers it and makes it last); the rest, ~1.5-2 mV after 20 pe, is the
  pull-up's charge while the pull-down is cut off (0.3 uA for ~20 ns on 3.2 pF). Both shrink only with
  more gain in the restorer's loop (P tau = T (I/gm)(Mb) / A above), at the cost of g's return from its
  rail. Left as it is; the datasheet tells you to drop or flag such pulses.
- **The model.** Its coupling equation stands, with the restorer in place of Mb: the pull-down against
  its pull-up is fitted on pb itself (a source on pb, the restorer answering as at DC), from 20 % of the
  pull-up's current to 12 mV above rest (vs ~0.5-2 mV: n Vt over the loop's gain). The first fit over
  -150 to +200 mV missed by 1.4 in log current: below rest the difference is the pull-up's own output
  conductance and the pull-down's reverse current, above +12 mV the pair saturates. The fit grid had
  started at vs = 10 mV and stepped v0 by 10 mV, and underflowed on a steep curve: it now starts at
  1 mV, steps v0 by vs at most, and works in logs. The coupling's AC fit then gave a negative 1/Rsh: the
  restorer's conductance falls above a few MHz (its gain stage's pole), so the fit carries
  gmb / (1 + s taur) with taur on a grid. The model leaves that pole out, and its 1-pe ToT comes out a
  few per cent short of the transistors'.

## The rest of the channel drawn

Runs: `signoff run signoff/sabit_acc.toml -j 2`, `signoff run signoff/sabit_bias.toml -j 2` and
`signoff run signoff/sabit_decap.toml -j 2` (drc, lvs, pex and each block's row, extracted); `signoff
sim signoff/sabit_BLOCK.toml BENCH --corner C --schematic -j 1` for the schematic's own figures; on the
channel, with each leaf's layout key, `signoff sim signoff/sabit.toml pe1`, `recovery`, `zin`, `power`
and `settle --corner typ -j 1`; hand runs of the decks signoff wrote, on scratch copies of the netlists.

- **The bias's sink cascode in triode at 1.08 V.** The bias row (a PMOS unit with its cascode on
  vbp/vbpc and an NMOS unit with its cascode on vbn/vbnc, against iref) missed on the schematic itself:
  0.29, 3.17, 6.38, 0.89 % (typ, slow_cold, slow_hot, fast_cold). Cause: the cascode Mnsc of the sink
  that feeds the PMOS diode stack has its drain on vbp, only 0.33 V at slow_hot; it sat in triode
  (Vds 98 mV, vdsat 368 mV), the sink node xs at 0.232 V against the reference's xn at 0.339 V, so
  Mns1 carried 56.2 uA instead of 60 and every PMOS copy of the channel ran 6.3 % low. No cascode can
  hold Mns1 at the reference's Vds there: vbp is avdd minus a PMOS Vsg, already below xn. Tried on
  scratch copies: Mnsc 12u (ng=12) worst 3.35 % at slow_hot, 18u worst 4.09 %, 24u worst 4.69 %
  (fast_cold), no cascode 12.7 % (fast_cold). Fix (kept): Mnsc 12u/1u ng=12. It stays in triode at
  1.08 V (Vds ~50 mV), but half the on-resistance leaves xs within 70 mV of xn: 2.31, 1.82, 3.35,
  3.11 % on the schematic. Cost: the PMOS copies run 2.3 % high at typ (power 6.06 to 6.17 mW, zin
  16.71 to 16.39 ohm at typ, schematic bias). The consumers' headroom found with the same bench: a PMOS
  unit's cascode drain below ~0.5 V at slow_hot (-3.45 % at 0.3 V, -4.2 % at 0.5 V), an NMOS unit's
  cascode drain above ~0.35-0.4 V at slow_hot (-8.9 % at 0.3 V, -2.9 % at 0.4 V).
- **Estimated wire loads in LVS, again.** sabit_acc, sabit_bias and sabit_decap's schematics held Cw
  loads (ideal capacitors), which LVS refuses. Fix: dropped once drawn; the extraction gives 267.6 fF
  (acc), 108.1 fF (bias) and 419.6 fF (decap) of wiring (signoff's `wiring_fF`).
- **Cc's plates.** The MIM's bottom plate (metal5) carries the larger parasitic: a bare 46 x 46 um MIM
  extracts 21.1 fF from it to the substrate, 6.8 fF from the top plate (TopMetal1 and its strip) and
  3.5 fF of fringe between them. The bottom plate is drawn on `in`, the preamplifier's low-impedance
  output, where its 21 fF is 0.7 % of Cc; pb, the restorer's high-impedance node, carries ~7 fF. The
  schematic had the top plate on `in`, and LVS matches plates: its pins were swapped (`XCc pb in`; the
  model's only difference between its plates is 55 mOhm on the top pin).
- **The kit's MIM generator clamps at 30 um.** Asked for 46 x 46 (Cc) or 70 x 70 um (the decoupling),
  it drew 30 x 30 with only a warning. The rule deck's bound is 5,625 um^2 a MIM (75 x 75). Fix: the
  scripts pass the generator wmax and lmax of 75 um.
- **Recovery lost to wiring on the gain node g.** The first drawing of sabit_acc ran full-width straps
  and the d and g lanes side by side: 57 fF on g (21.5 fF of it to d), against the schematic's 5 fF
  estimate. g's return from its rail slowed, and a 1-pe event after a clipped 200 pe needed 80 ns (the
  limit) with the ToT 200 ns after 20 and 200 pe 1.46 % and 1.25 % off (typ). With the dropped
  estimates put back by hand the run still gave 80 ns: the estimates were not the cause. Fix: g's
  straps end at their lanes, g's lane runs through the pair's g strips with d's lane ~2 um away: 33 fF
  on g (8.6 fF of it the pair's own strip coupling); 50 ns, 0.44 % and 0.30 % at typ.
- **Narrow single fingers.** Strips of 0.5 and 0.7 um wide fingers (Ms1, Ms2, Mvs, Mvc) left their
  metal2 under the minimum area (M2.d); widened on both sides, it broke the corner spacing to the gate
  contacts' metal2 (M2.b). Fix: widened outwards only, 0.21 um clear. In the bias, the ring ties of rows
  of 1u devices (0.3 x 0.4 um of metal2) and Mnc1's one-finger gate strap (metal3) were under minimum
  area: the ties made 0.5 um tall, the strap joined to Mnsc's gates.
- **A one-finger device interleaves only where it shares a net.** Mn1 (one finger) can only end the
  mirror's array, its drain xn the end strip, its dummy on xn; Mnc1 shares no strip net with Mnsc and
  has a diffusion of its own in the same row, joined by a short lane.
- **The damper's heads.** The rppd generator puts its guard ring 0.5 um from each head, which leaves one
  row of 97 via1 cuts: 0.093 ohm (0.21 wcs) a head, in series with the 9.6 ohm that is the design. Fix:
  the ring pushed out (end_spacing 7.57, res_diff_spacing 8.92), each head a 54 x 7.3 um stack from
  metal1 to TopMetal1 (1,665 via1 cuts, 1,680 of each of via2-via4, 512 TopVia1). From the drawn
  squares and vias the wiring adds 0.14 ohm (0.22 wcs) in series with Rd (1.5 %): the heads' stacks
  0.072, the avdd sheet 0.016, the dm sheet 0.017, the avss plates 0.034; about 0.01 ohm with Ca.
  Magic's "rc" extraction gives 0.42 ohm, of which 0.26 ohm is Rd's head contacts; the kit's model,
  marked postsim by Magic, then drops its own 0.225 ohm of contact: the extracted damper is 9.74 ohm
  against 9.55 (+2.0 %). The channel and the block's sign-off both extract the decoupling with
  resistance.
- **A decay row that does not see the damper.** On the block alone, the tank on its bond wires decays
  with 0.78 ns (typ); with the damper cut off 18.9 ns and with Rd shorted 19.7 ns (hand runs, the
  extracted netlist edited): both under the channel's 40 ns settle limit, since the bond wires' own
  0.23 ohm damps the bare tank. Fix: the block's row is 4 ns, a fifth of the bare tank's, so that it
  fails on a tank without its damper; lvs catches the planted short as well.
- **pe_peak 0.3 mV higher on the drawn coupling.** The schematic's estimated 10 fF on `out` is gone and
  the drawn `out` carries 0.6 fF (17.92 against 17.61 mV at typ; 17.62 with 10 fF put back by hand).
  The top-level wire from `out` to the comparator is not drawn.
- **The planted base_track fault no longer applied.** It widened Ms1 in the schematic alone; with the
  coupling simulated from its layout, the patched schematic no longer matched the drawing. Fix: the
  patch shortens Ms1 to a tenth of its length in the schematic and the drawing alike (a longer device
  would not fit its row).
- **With every leaf drawn, the 1-pe event after 20 pe missed fast and cold.** CI's run with the five
  leaves extracted (commit d27fcc4) gave recovery 55 ns at fast_cold (limit 50): the 1-pe event at 45
  and 50 ns after 20 pe gave no pulse of its own, `cin` 2.40 and 2.30 mV past the threshold for a few
  ns on a baseline still 3.67 and 4.09 mV above rest; with the schematic coupling in the same deck it
  fired (2.53 mV past). The comparator needs ~2.5 mV there. Hand runs of that deck at fast_cold (45 and
  50 ns, the extracted coupling edited): the tail 15 % wider with Rg 13 % shorter, 2.55-2.70 mV once
  Mb was narrowed to re-centre the rest level (the first gain was the rest level's own shift); Rg
  longer (40 and 46.7 um segments) worse, 2.09-2.35 mV; the pull-up at 0.2 uA (Ms1 18.75 um long, Mb
  6 um) +2.4 mV of baseline and 3.7-3.9 mV past, but 80 ns after a clipped 200 pe at fast_cold and the
  ToT 200 ns after it 3.6 % off at slow_hot (the drawing library cannot draw the narrower widths that
  do the same); Cc at 46 x 60 um, +3.0 and +3.4 mV of baseline, 3.26 and 3.11 mV past. Over the four
  corners (hand runs of the whole recovery deck, extracted coupling with Cc edited): 46 x 60 um gives
  30 ns after 20 pe at every corner, 50, 50, 50, 70 ns after 200 pe, ToT 200 ns after them within 0.82
  % and 2.34 %; 46 x 70 um the same spacings with 4.0 % at slow_hot. Fix (kept): Cc 46 x 60 um (4.1
  pF), drawn taller; sabit_acc 5,321 um^2 (`signoff run signoff/sabit_acc.toml`: SIGNOFF PASS).
- **What CI gave with every leaf drawn.** CI on a clean clone of d1ffae3 (run C of the datasheet; 24
  min 53 s): SIGNOFF OPEN, 24 of 27 items, the three open ones those of `signoff/pending`; faults 2 of 2
  caught; the five block configurations SIGNOFF PASS. Against the run on fe98947 (coupling, bias and
  decoupling schematics, Cc 46 x 46 um): power 6.06 to 6.18 mW (the bias's sink cascode); model_delay
  5.7-6.8 % to 7.5-9.4 %, 0.64 % from its limit at slow_cold; recovery_tot_clipped 1.33 to 2.33 % at
  slow_hot; settle 3.26 to 6.01 ns at slow_hot (the decoupling's wiring extracted with resistance); the
  1-pe ToT 10.88 to 11.04 ns and the model's 1-pe ToT error -6.8 to -8.0 % at typ (run M).

## Threshold DAC and trim

`sabit_thr` (xschem/sabit_thr.sch, a schematic; not drawn yet) sets the comparator's threshold `vthc`
to V(rep) - code x LSB, rep a second replica of the baseline: Mbr's twin (12u/2u, ng=2) on twins of
Mr1/Mr2 (~4.7 uA) with 0.15 pF, so `base` stays unloaded. Six binary NMOS sinks of 2^k units (0.5u/16u,
~22 nA each) are each steered by a bit either through Rd (rppd, 0.5 x 116 um, ~59 kOhm) to `vdac` or
straight into `rep`, so rep always gives up the same 63 units. Cf (a 44 x 44 um MIM, ~2.9 pF) holds
`vdac`; an NMOS switch takes it to `vthc` with thr_ext low, a transmission gate takes the `vth` pin with
thr_ext high. The DAC draws ~8.5 uA (~10 uW).

- **Sinks on a local mirror, not vbn.** The sinks' drains sit at 0.17-0.32 V, below what a cascoded
  vbn sink needs (0.35-0.4 V); and a PMOS source that gives rep its current back and NMOS sinks from
  the bias bus differ by up to 3.5 % (row bias_out), which moves rep by up to ~0.8 mV at 4.7 uA. Fix:
  the sinks copy a local diode of 63 units (Mnd) fed by a PMOS unit Mi1 at vbp, and its twin Mc1 puts
  the 63 units back into rep, so the replica diode carries Mbr's current at every code. vbn and vbnc
  are ports of the fixed interface that the leaf does not use.
- **Sink length.** A unit's current moves about 2 % per 40 mV of its drain voltage, and the drains
  move with the code: the sinks are 16 um long. The remaining bow leaves INL 0.52-0.57 LSB (no row);
  DNL is 0.033-0.038 LSB.
- **Cf on vthc moved the bench mode.** With Cf on `vthc`, pe1's peak rose from 17.96 to 18.35 mV
  (+2.2 %): the comparator's kick and its input see Cf in both modes. Fix: Cf on `vdac`, behind the
  mode switch; the bench mode sees what it saw before the DAC (pe1 17.90 mV).
- **First Cf too small.** At 1.95 pF the DAC's noise at `vdac` was 98.7 uV rms at code 63 (typ),
  against 0.1 mV. The sinks' term is q x range / (2 Cf) whatever Rd is, so only Cf lowers it. Fix: 2.9
  pF, 77-83 uV over the corners (bench thr, `noise_dac_uv`: the DAC with the bias bus and a little of
  the comparator's noise thrown back through its gate, so it overstates the DAC alone).
- **LSB low.** Rd at 112 um gave 1.21 mV. Fix: 116 um (1.252 mV at typ).
- **Noise analysis after a code step.** `.noise` after `alter vcode` stopped with "Too many iterations
  without convergence" (the code's sources are steps). Fix: an explicit `op` first, and `ac 1` on vvth.
- **Per-device noise inside a deck.** ngspice's control language reads the dots of per-device noise
  names as plot separators, so the DAC's share cannot be summed in the deck; the DAC's noise is taken at
  `vdac` instead. (ngspice's own per-device total for an OSDI device is wrong; the mechanisms must be
  added, as `meas/jitter.tcl` does.)

The trim search (`benches/trim.tcl`, `benches/trim.sp`, `meas/trim.tcl`) runs once for each of 30
mismatch samples at typ, each sample one ngspice run (signoff keeps a sample's mismatch across
`alterparam` and `reset`).

- **Values lost between analyses.** A `let` made after an analysis lives in that analysis's plot, and
  the next analysis loses it. Fix: the search keeps its state in vectors made before the first
  analysis and passes measured values through `set` strings.
- **Too slow.** A bisection over six codes, a 20 ps transient and one fine trip sweep took 6 min for 30
  samples on 2 cores. Fix: a walk from the nominal guess (two codes in every sample), a 50 ps step to 12
  ns (the peak within 1 uV), a coarse trip sweep then a fine one: 3 min 41 s.
- **What the trim takes up.** Under mismatch, base - cin spreads sigma 0.99 mV (-2.07 to +2.02 mV) and
  rep - cin sigma 1.42 mV (up to 3.0 mV), against the 1 mV of base_track and thr_rep, which are judged
  at the nominal corners; the comparator's offset spreads -2.30 to +2.19 mV. A threshold set from `base`
  or `rep` without trim carries them; the trim takes them up (codes 4-10 at typ).
- **CI past 30 minutes with the DAC in the channel.** CI on a clean clone of c8162f4 took 35 min 41 s
  on 8 cores (the sign-off's benches 1,829 s, against 1,245 s before the DAC), and the loop bench's
  operating point failed at slow_cold and in mismatch sample 25 (gmin and source stepping). Cause: the
  DAC and the seven kit buffers on its pins add ~90 transistors to the ~310 of the channel, and
  every channel bench costs in proportion (the train 1,981 CPU-s against ~1,470, the recovery 2,141
  against ~1,470); the benches already used 7.8 of the 8 cores. The broken loop circuit with the DAC's
  22 nA units had no operating point that stepping found. Fixes: the channel benches hold the code
  pins at a rail through 1 kOhm (the DAC's own bench keeps kit buffers); the loop's step check, which
  took 49 of its 82 s, is its own deck `loop_step` at the four corners (row loop_ring) instead of a
  part of every one of the 34 loop runs; the headroom bench's 1-pe pre-run stops at 45 ns (the peak
  comes 6-7 ns after the event); the DAC train runs one 1, 2, 3-pe repetition; 1 TOhm from every node
  to ground in the loop deck (`.option rshunt=1e12`) lets the operating point converge.
- **The DAC train's pre-run switched the comparator at slow_cold.** Its 1-pe pre-run held the bench
  threshold at 0.3 V, below `base` (0.32 V) at slow_cold, so the comparator switched and its kick cut
  the peak to 14.9 mV (pe1: 17.8 mV), and the train ran at code 6 instead of 7. Fix: the pre-run's
  threshold 50 mV above `base`, as pe1's; code 7 at slow_cold.
  With these, CI on a clean clone of d4021de took 30 min 12 s (the sign-off's benches 1,456 s, with
  recovery started 6 minutes in instead of 14 by listing the longest benches first): 12 s over the
  30-minute budget. Still to cut: the comparator's own offset sign-off (89 s, 30 samples of Magic's
  unmerged netlist) and the two planted faults' runs (160 s). Tried by hand and not taken: the
  comparator's fingers merged in the channel (148 devices to 33) ran pe1 at typ in 21.6 s against 34.2
  s, but moved its peak from 17.90 to 18.61 mV; the merge changes the comparator's input capacitance,
  and it was not studied further.

## Input impedance on the true extraction

Runs: `signoff sim` of the named benches, one corner each, on hand-edited copies of the preamplifier's
schematic and folded netlists for the candidates (their own configurations in build/); `make crossings`;
CI on 637896f (run C's circuits with the model's old fit) and on 1c4339c (run C, 28 min 41 s).

- **The finger merge hid a miss of |Zin|.** `layout/merge_fingers.tcl` turned each group of parallel
  fingers into one kit device of ng fingers. The kit's sg13_lv models scale the outer fringe capacitance
  as 1/ng, so such a device carries one finger's fringe for N fingers (20 fingers of 5u/0.25u at typ:
  Cgg 169 fF merged, 207 fF as drawn), and every channel bench ran a preamplifier lighter than its
  layout. On Magic's own netlist the zin bench gave 24.53 ohm at slow_hot (20.0 merged), 19.90 at typ,
  and 25.67 and 24.88 ohm fast and hot at 1.08 and 1.32 V with fast passives (crossings), each largest
  near 94-100 MHz; the jitter estimate read 367.6 ps at slow_hot (358.9 merged). The zin bench also sat
  its threshold at 0.3 V, above `base`, so `out` was high; it now rests the comparator 7.5 mV below
  `base`, as in operation. Fix: `layout/fold_fingers.tcl` folds only fingers that are identical in nets,
  size and junctions into one device of m copies (24 devices for 706 fingers). Nominal: the |Zin|
  curve of the fold equals Magic's netlist's to 2e-7 at typ and slow_hot, in 15 s against 63 s.
  Mismatch: tia_bw at typ over seeds 1-100, 150.0 MHz mean and 7.9 sigma on the fold, 147.0 and 10.7 on
  Magic's netlist (on commit 9542d52, N = 10); the fold with three other draws of 40 samples (`--seed
  101`, 201, 301) gave 8.8, 10.5 and 12.0 MHz sigma. The m copies of a device share one draw, scaled
  by their total area, so the fold draws other values than Magic's netlist for the same seed: the
  30-sample rows are one draw of the same spread (tia_bw_mismatch least 137.0 MHz on the fold, 119.4 on
  Magic's netlist, seeds 1-30, N = 10).
- **What sets |Zin| near 100 MHz.** At ff, 1.08 V, 85 C with fast passives, 50 fF added at x (M2's and
  M3's gates) put 0.66 ohm on the peak, 200 fF taken off g1 only 0.21 ohm, and fingers of 2.5 um for
  M2-M3 (half the fringes) 0.11 ohm. Most of C(x) is M3's Cgd, multiplied by gm3 RL. Fix: N = 8 on RL
  2.0 kOhm (the gain N RL stays 16 kOhm, 0.21 mA less output current) and IB1 140 uA, IB2 110 uA (M2
  keeps 30 uA, gm1 (1 + A) rises). Candidates, |Zin| at ff_hot_low_bcs / slow_hot and the jitter
  estimate at slow_hot: as drawn 25.67 / 24.53 ohm, 367.6 ps; N = 10 on 1.6 kOhm 24.22 / 23.36 ohm,
  366.1 ps; with IB1 140 uA 23.32 / 22.58 ohm, 370.0 ps; IB1 150 uA 22.54 / 21.90 ohm, 373.9 ps (MP3
  and MP4 would have moved). `make crossings` on N = 10 with IB1 140 uA met its seven rows, but |Zin|
  reached 24.60 ohm at ss_bcs (the lower Rf lowers the boost); N = 8 gives 23.96 there (IB1 150 uA with
  N = 10: 24.02; both: 23.37). As drawn now: 21.87 ohm at slow_hot (run C).
- **Power read out high.** The power bench averaged 3-4 us after its supply ramp, while the coupling
  capacitor was still charging and `out` was still high from power-up (it fell 7.35 us after the
  ramp's start at typ): the window read 6.19 mW where the channel at rest drew 6.40 mW. Fix: the window
  is 12-13 us, and a run whose `out` is still high then fails. 6.07 mW at typ now (run C).
- **The model's transimpedance fit.** With N = 8, Zt dips by a tenth near 3-9 MHz at typ, and no fit of
  6 poles or fewer came within the bench's 0.05 rms log error at typ and fast_cold (CI on 637896f:
  model_delay and dark_peak gave no value there). Fix: 4 zeros and 8 poles first, 0.003-0.008 rms at
  the four corners.
- **The loop bench's operating point at a crossing.** At ss, 1.08 V, -20 C with nominal passives the
  broken circuit's operating point failed (gmin and source stepping) with N = 8; 100 GOhm in place of
  the 1 TOhm shunts cured it there and broke slow_cold. Fix: a `.nodeset` of x, g1, in and pout near
  their rest levels, with the 1 TOhm shunts (every corner of the lock and the 30 samples converge, with
  the same margins to 0.01 degree).
- **The model's ToT fell further short.** With the output branch at N = 8 the transistors' 1-pe ToT
  at typ rose from 11.04 to 11.28 ns and the model's stayed at 10.18 ns: the model is now 9.7 % short
  at 1 pe and 10.4 % at 20 pe (`make tot-curve`, run M; it was -8.0 to +2.8 %), and dark_peak reads
  9.18 % at typ and 9.26 % at fast_cold (limit 10 %). The 20-pe point is past the record's 10 % check
  and stands in `signoff/pending`. Open: the model leaves the restorer's gain-stage pole out (see
  "Recovery after large events"); what lengthens the transistors' pulse and not the model's was not
  traced.
