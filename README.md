# SABIT: SiPM timing front end (IHP SG13G2, 1.2 V)

SABIT is a single-channel SiPM timing front end for the detector ASIC of a time-of-flight CT scanner.
It turns one avalanche of a 45.9 pF SiPM into a logic edge for a TDC, with a target of under 150 ps
rms jitter at one photoelectron, from 1.08 to 1.32 V and -20 to 85 C. Leaf cells are xschem
schematics on the kit's devices; the levels above them are SPICE; the preamplifier and comparator
are drawn by Magic Tcl scripts; benches are plain ngspice decks; measurements are Tcl, tested with
tcltest.

```
 SiPM 45.9 pF || i(t) --[1.5 nH, 0.15 ohm]-- in                                      sabit_top
   sabit_preamp --pout--> sabit_acc ---cin--> sabit_comp --> sg13g2_buf_2 --> out (TDC input)
   FVF M1 M2 IB1, IB2     Cc (MIM), Mb, Rsh    PMOS pair on     on dvdd/dvss
   Mf + cascode MC        replica of Mb        diode loads,    <-- vth (threshold, 1 kOhm)
   MP2 (gate on in), Rf   -> base              cascoded OTA
   M3 = 15 x M2, RL
 iref 10 uA -> sabit_bias (cascoded mirrors) -> vbp vbpc vbn vbnc;  sabit_decap on avdd-avss
```

The preamplifier is a flipped voltage follower whose input device M1 is boosted by the Mf-Rf path,
after LUCAS ("LUCAS: A CMOS-Based Fast Readout ASIC for Silicon Photomultipliers - Measurement and
Performance Evaluation", Sec. II, eq. 1): Rin = 1/(gm1 gm2 RB1 (1 + A)). Here the boost is
A = (gmf + k gmp2)(Rf || ro): Mf's current source MP2 has its gate on `in` through a MIM (current
reuse), so it is a second transconductor, and a cascode holds Mf's drain. A second current source
IB2 < IB1 at the input lets M2 run on IB1 - IB2, so the output mirror M3 = 15 x M2 gives the gain
N RL without more output current. Rsh in sabit_acc shapes the pulse with the comparator's input
capacitance before it is compared.

## Using the channel

`sabit_top` has the pins `in vth iref out base avdd avss dvdd dvss`.

| pin | type | direction | range, use |
|---|---|---|---|
| in | analog | in | SiPM anode through its bond wire; the avalanche current flows into the pin; rests near 0.3 V |
| vth | analog | in | comparator threshold: set it to V(base) minus half a photoelectron (about 7 mV) |
| iref | analog | in | 10 uA reference current into the chip |
| out | digital | out | rises when a pulse crosses the threshold; its width is the time over threshold (ToT) |
| base | analog | out | replica of the comparator input's baseline (DC only, about 0.24-0.32 V over corners) |
| avdd, avss | supply | | analog supply, 1.08-1.32 V; two bond wires on avss |
| dvdd, dvss | supply | | the output buffer's supply, equal to avdd |

Set the threshold from `base`, never as a fixed voltage: the baseline follows Mb's gate-source
voltage, which falls by about 1 mV per degree, and `base` follows it (row `base_track`). The benches
find half a photoelectron from a 1-pe run and set vth = V(base) - peak/2.

Keep supply ripple off the channel: 5 mV on the board's avdd between 20 and 400 MHz fires it (row
`supply_rejection`, not met). The preamplifier follows avdd, and any voltage between the chip's avss
and the SiPM's return drives the SiPM's capacitance; return the SiPM to the chip's avss.

## State

Every block exists and the preamplifier and comparator are drawn; every channel bench simulates the
extracted core. Met at every corner: zin, tia_bw, pe_peak, loop_pm, offset, headroom, power, one_pulse,
tot_rises and the project's rows but one. Not met: jitter (best figure after three recorded attempts),
supply rejection, and headroom at one crossing outside the lock's corners (fast and hot at 1.08 V,
docs/design-notes.md, "Crossings"). The model and the datasheet are not built. CI prints what is open from
`signoff/pending`.

## Results

Source: the preamplifier and comparator are extracted from their layouts (capacitance, with the
drawn input path's 1.04 ohm in series at `in`); sabit_bias, sabit_acc and the kit's buffers are
schematics. signoff labels such a mixed run "on the schematic". Run: `signoff run
signoff/sabit.toml` (CI), at the corners of the lock: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-20 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -20 C).

| row | limit | typ | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| zin: largest \|Zin\|, 1-100 MHz (ohm) | <= 25 | 16.9 | 15.4 | 21.1 | 14.7 | met |
| tia_bw: transimpedance -3 dB (MHz) | >= 100 | 144.4 | 151.9 | 128.3 | 153.9 | met |
| pe_peak: 1-pe peak at `cin` (mV) | >= 10 | 15.2 | 14.9 | 14.3 | 15.2 | met |
| loop_pm: least loop phase margin (deg) | >= 50 | 62.6 | 63.3 | 62.2 | 65.9 | met |
| offset: comparator offset, sigma of 30 (mV) | <= 1.5 | 0.91 | | | | met (and the 1 mV stretch row) |
| jitter at 1 pe, estimate (ps) | <= 150 | 315.5 | 281.6 | 356.8 | 291.3 | missed: best of three attempts |
| power (mW) | <= 6.5 | 6.30 | | | | met |
| headroom: least Vds - vdsat (mV) | >= 0 | 80.7 | 97.5 | 46.3 | 66.1 | met |
| one_pulse: wrong pulses in the train | 0 | 0 | 0 | 0 | 0 | met |
| tot_rises: ToT rises with charge | 1 | 1 | 1 | 1 | 1 | met |
| base_track: \|V(cin) - V(base)\| (mV) | <= 1 | 0.001 | 0.0003 | 0.0005 | 0.002 | met |
| settle: ring decay after 20 pe (ns) | <= 40 | 1.31 | 1.58 | 1.47 | 1.22 | met (rings fall below the floor) |
| supply_loop: supply loop gain | <= 0.5 | -0.066 | -0.095 | -0.113 | 0.003 | met |
| kick: differential threshold kick (mV) | <= 1 | 0.45 | 0.57 | 0.47 | 0.42 | met |
| supply_rejection: pulses under 5 mV ripple | 0 | 18 | 19 | 22 | 17 | missed |
| tia_bw_mismatch, least of 30 at typ (MHz) | >= 100 | 127.4 | | | | met |
| loop_pm_mismatch, least of 30 at typ (deg) | >= 50 | 60.3 | | | | met |
| headroom_mismatch, least of 30 at typ (mV) | >= 0 | 66.0 | | | | met |
| model_delay, dark_peak | <= 10 % | | | | | model not built |

The run is CI's on a clean clone (22 minutes on 8 cores, the whole of `.ci/run`). Mismatch rows run
30 fixed-seed samples at typ. The block rows run on the drawn block alone:
`signoff run signoff/sabit_preamp.toml` (zin of the preamplifier, extracted, at most 22.9 ohm at slow_hot) and `signoff
run signoff/sabit_comp.toml` (offset, extracted, 0.91 mV sigma over 30 samples at typ); both pass drc and lvs. The
train at typ gives ToT 9.82, 14.50 and 16.30 ns for 1, 2 and 3 photoelectrons and a 1-pe arrival delay of
7.37 ns. Stretch rows (offset <= 1 mV, jitter <= 100 ps) are printed and gate nothing.

## Layout

![the drawn core: sabit_preamp (left), sabit_comp (right)](doc/img/sabit_core_layout.png)

`make layout` runs `layout/sabit_preamp.tcl` and `layout/sabit_comp.tcl` in Magic on the kit's
device generators (shared drawing procedures in `layout/draw.tcl`) and writes `build/layout/*.gds`. The
preamplifier is 8,648 um^2 and the comparator 1,978 um^2 (signoff's area figures): 10,626 um^2 for the
core, against a target of 8,000. The comparator pair is in common centroid (ABBA/BAAB) with dummies,
its loads interdigitated; M2-M3 is one interdigitated array with dummies; Mf and M1 sit beside the `in`
trunk. `make extracted` takes Magic's extraction of the preamplifier (`signoff extract`) and merges its
parallel fingers (`tclsh layout/merge_fingers.tcl IN OUT`: fingers with the same nets, finger width and
length become one device of ng fingers with their junctions summed; it fails on a garbled number or a
netlist with no MOS device); that netlist is what the channel benches simulate. `make layout-png`
draws the picture above (KLayout's Python module, `$PYTHON_EXE`).

## Tools this project needs

`signoff` (the project's sign-off; on PATH), ngspice 45, xschem, Magic, tclsh with tcltest, make,
patch, and the IHP SG13G2 kit under `PDK_ROOT`; KLayout's Python module for the layout picture. The
last line of `signoff run` is its verdict: only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

## Commands

Set up and run the main job (the whole channel's train of 1, 2, 3 photoelectron events at typical,
on the extracted core):

    make netlists layout extracted && make train

Pass the tests (builds, runs the sign-off on every configuration, the tcltest suite, prints the pending list):

    bash .ci/run

Other targets: `make check` (signoff run on every configuration), `make test` (tcltest suite alone),
`make crossings` (outside CI: the shortest benches at the crossings of the ranges,
`crossings/sabit_crossings.toml`), `make layout-png`.
While you design, run one bench at one corner: `signoff sim signoff/sabit.toml BENCH --corner typ`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| zin | AC current into `in`, whole channel, no SiPM, 1-100 MHz; the terms of Rin from shadow devices | zin_max_ohm, zin_1mhz_ohm, gm1_ms, gds1_ms, gm2_ms, boost_a |
| zin_pre | the preamplifier alone (signoff/sabit_preamp.toml) | zin_max_ohm |
| tia | SiPM and bond wires, v(pout)/i(SiPM); -3 dB from the mid-band maximum | bw_mhz |
| pe1 | one photoelectron; peak at `cin`; `cin` against `base` at rest | peak_mv, base_err_mv |
| loop | Tian double injection: at M1's gate (whole circuit), at M2's gate with g1 held (FVF loop alone), at M1's gate with x held (Mf loop alone); a step check | pm_deg (least), pm_both_deg, pm_fvf_deg, pm_mf_deg, step_* |
| offset | comparator alone with its load, DC sweep of inp at the `cin` common mode, 30 mismatch samples | vos_mv |
| jitter | `.noise` at `cin` and the comparator's input noise at its trip point, over the 1-pe slope at threshold | sigma_ps and the largest contributors |
| power | sabit_top from a supply ramp, mean supply current after settling | p_mw |
| headroom | operating point at the working threshold: Vds - vdsat of the input branch and the comparator's pair and tail, read through shadow devices | margin_mv |
| train | the whole channel fed 1, 2, 3, 1, 2, 3 photoelectrons 200 ns apart; again with seeded noise | wrong_pulses, tot_k_ns, tot_rising, wrong_pulses_noisy |
| kick | the comparator with its real source impedances, one 1-pe event with and without switching | kick_mv |
| settle | one 20-pe event: the decay of the avdd-avss ring; the supply loop's gain from an AC power balance | tau_ns, ring_decayed, supply_loop_gain |
| supply | no event, 5 mV of ripple on the board's avdd at 20, 50, 100, 200 and 400 MHz | ripple_pulses, ripple_cin_mv, rail_gain_max, ground_gain_max |

A shadow device is one finger of a device at the leaf's finger size, its four terminals driven by
ideal bench sources to the voltages of the channel's nets: it reads vdsat and gm where an extracted
cell's renumbered devices cannot be probed.

## Measurement scripts

The benches call these as `post` scripts; you can run them by hand on any run folder.

`tclsh meas/jitter.tcl WAVEFILE NOISEFILE ?NOISETOTALS?` prints `slope_mv_ns`, `sigma_v_uv` and
`sigma_ps`, and with NOISETOTALS the five largest noise contributors at `cin` as `noise_<device>_uv`.

- WAVEFILE: an ngspice `wrdata` file (`set wr_singlescale`, `set wr_vecnames`) with time and one `cin`
  vector (`v(cin)` or `v(<path>.cin)`) of one 1-pe transient: `cin` rests above vth, falls through
  it and comes back.
- NOISEFILE: `name = value` lines with `vth`, `sigma_cin_v` (rms of `.noise` at `cin`) and
  `sigma_comp_v` (the comparator's input-referred rms at its trip point), in volts.
- NOISETOTALS: the ASCII raw file of the integrated-noise plot of the `cin` run, made with a
  points-per-summary argument (`noise v(cin) SRC dec 20 10k 10g 1`, then `set filetype=ascii` and
  `write FILE`). A device's mechanisms are added as a root-sum-square, and the devices must add up to
  the run's total within 0.1%.
- Method: sigma_v = sqrt(sigma_cin_v^2 + sigma_comp_v^2); the slope is a least-squares line through
  the samples within 100 ps of the first crossing of vth (at least 5, so keep the step at 40 ps or
  less there); sigma_t = sigma_v / |slope|.
- It fails (exit 1, nothing on stdout) on a wrong argument count; no crossing, or a first crossing
  that rises (swapped edge); a waveform that ends before `cin` is back above vth or inside the fit
  window (truncated); too few samples or a slope that is not negative; a missing, garbled, repeated
  or non-finite noise value or a sigma <= 0; a totals file that is not a one-plot real ASCII raw file,
  lacks the total, disagrees with `sigma_cin_v`, or whose devices do not add up.

`tclsh meas/tot.tcl WAVEFILE EVENTSFILE VLOGIC ?NOISYWAVEFILE?` counts pulses and ToT on the train.

- WAVEFILE: `wrdata` file with time and `v(out)`, idle low, swing VLOGIC volts; high is at or above
  VLOGIC/2, and edges are interpolated crossings of VLOGIC/2. EVENTSFILE: one `t_ns npe` line an
  event, in strictly increasing time (`benches/train_events.txt`).
- Event k owns the window from its start to the next event's; the last window is as long as the
  last spacing. `wrong_pulses` counts windows without exactly one complete pulse, plus pulses before
  the first event or after the last window. `tot_<k>_ns` is the width of window k's pulse (0 if none).
  `tot_rising` is 1 when ToT rises by more than 1 ps from each event to the next within every run of
  rising npe. `delay_1pe_ns` is the mean arrival delay of the 1-pe events.
- With NOISYWAVEFILE it prints `wrong_pulses_noisy`, `tot_<k>_ns_noisy` and `tot_rising_noisy` too.
- It fails on a missing argument or file; a garbled or unordered events file, or fewer than two
  events; no `v(out)`; a swapped edge (out starts high, or a window's first crossing falls); a
  waveform that starts after the first event, or ends before the last window ends or with out high
  (truncated, or stuck high); no 1-pe event with one pulse.

`tclsh meas/settle.tcl WAVEFILE VLOGIC` prints `tau_ns`, `ring_decayed` and `settle_pulses` from the
settle bench's avdd-avss ring (a ring that falls below 1 uV counts as decayed, and `tau_ns` is then a
bound; a growing ring is an error). `tclsh meas/ripple.tcl VLOGIC WAVEFILE...` counts the output
pulses of the supply bench's runs (`ripple_pulses`) and prints the ripple at the comparator's input.
Both fail on a missing, garbled or truncated file.

`meas/wave.tcl` holds the readers that both source (`wave::read`, `wave::names`, `wave::read_raw`,
`wave::number`); every defect of a file is an error that names the file and line.

`tclsh tests/all.tcl ?tcltest options?` runs every `tests/*.test` in its own tclsh and ends with
`all.tcl: N passed, M failed` (exit 1 on any failure); `tclsh tests/meas.test` runs the measurement
tests alone.

## Files

- `xschem/`: the leaf cells (schematics and symbols); `make netlists` writes `build/netlist/`.
- `layout/`: the Magic scripts of the drawn core, the finger merge and the layout picture's generator.
- `crossings/`: the configuration of the crossing corners (outside CI).
- `spice/`: `sabit_channel` and `sabit_top`, the levels above the leaves.
- `benches/`: the ngspice decks, `parts.inc` (SiPM, bond wires, reference, threshold source) and
  `top.inc` (sabit_top on its board).
- `meas/`: the measurement scripts; `tests/`: their tcltest suite, its cases and the planted faults.
- `doc/img/`: the layout picture (generated by `make layout-png`).
- `signoff/`: the configuration, the locked limits (copied, never edited) and the pending list.
- `doc/design_review.rst`: every review finding with the test or run that covers it.
- `docs/design-notes.md`: each design failure met on the way, with its cause and fix.
