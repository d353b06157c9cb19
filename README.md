# SABIT: SiPM timing front end (IHP SG13G2, 1.2 V)

SABIT is a single-channel SiPM timing front end for the detector ASIC of a time-of-flight CT scanner.
It turns one avalanche of a 45.9 pF SiPM into a logic edge for a TDC, with a target of under 150 ps
rms jitter at one photoelectron, from 1.08 to 1.32 V and -20 to 85 C. Leaf cells are xschem
schematics on the kit's devices; the levels above them are SPICE; every leaf is drawn by a Magic Tcl
script; benches are plain ngspice decks; measurements are Tcl, tested with
tcltest; a real-number SystemVerilog model of the channel runs in Icarus. The datasheet is
`doc/datasheet.md`.

```
 SiPM 45.9 pF || i(t) --[1.5 nH, 0.15 ohm]-- in                                      sabit_top
   sabit_preamp --pout--> sabit_acc ---cin--> sabit_comp --> sg13g2_buf_2 --> out (TDC input)
   FVF M1 M2 IB1, IB2     Cc (MIM), Rsh,       PMOS pair on     on dvdd/dvss
   Mf + cascode MC        baseline restorer    diode loads,    <-- vthc <-- sabit_thr <-- vth (thr_ext high)
   MP2 (gate on in), Rf   held to base         cascoded OTA         6-bit DAC below a second
   M3 = 8 x M2, RL        (reference diode)                         baseline replica (thr_ext low)
 iref 10 uA -> sabit_bias (cascoded mirrors) -> vbp vbpc vbn vbnc
 sabit_decap (xschem leaf): damped decoupling on avdd-avss, decoupling on dvdd-dvss
```

The preamplifier is a flipped voltage follower whose input device M1 is boosted by the Mf-Rf path,
after LUCAS ("LUCAS: A CMOS-Based Fast Readout ASIC for Silicon Photomultipliers - Measurement and
Performance Evaluation", Sec. II, eq. 1): Rin = 1/(gm1 gm2 RB1 (1 + A)). Here the boost is
A = (gmf + k gmp2)(Rf || ro): Mf's current source MP2 has its gate on `in` through a MIM (current
reuse), so it is a second transconductor, and a cascode holds Mf's drain. A second current source
IB2 < IB1 at the input lets M2 run on IB1 - IB2, so the output mirror M3 = 8 x M2 gives the gain
N RL without more output current; a small N keeps M3's Miller capacitance off M2's gate, which
sets |Zin| near 100 MHz. Rsh in sabit_acc shapes the pulse with the comparator's input
capacitance before it is compared.

The coupling's baseline restorer holds the comparator input at `base` between events: a 0.3 uA pull-up
against a pull-down whose gate is driven from `pb - base` by a PMOS pair on a cascoded mirror, with a
gain of about 18. A pulse cuts the pull-down off, so only the small pull-up recharges the coupling
capacitor while the pulse lasts, and what it leaves behind is taken back within tens of nanoseconds: a
photoelectron 30-35 ns after the start of a 20-pe event, or 50-70 ns after a clipped 200-pe event, gives its
own pulse at every corner (rows `recovery` and `recovery_clipped` below; the waveforms are in the
datasheet).

## Using the channel

`sabit_top` has the pins `in vth iref out base thr0 thr1 thr2 thr3 thr4 thr5 thr_ext avdd avss dvdd dvss`.

| pin | type | direction | range, use |
|---|---|---|---|
| in | analog | in | SiPM anode through its bond wire; the avalanche current flows into the pin; rests near 0.3 V |
| vth | analog | in | the bench threshold, taken while thr_ext is high: set it to V(base) minus half a photoelectron (7.8-8.7 mV over the corners, extracted, run C below) |
| thr0 ... thr5 | digital | in | the threshold DAC's code, thr0 the least significant bit; CMOS inputs on avdd; taken while thr_ext is low: the threshold sits code x LSB below a replica of the baseline (LSB 1.18-1.36 mV, range 74-85 mV over the corners; DAC schematic in the extracted channel, run C below) |
| thr_ext | digital | in | CMOS on avdd: high, the comparator takes `vth`; low, the DAC |
| iref | analog | in | 10 uA reference current into the chip |
| out | digital | out | rises when a pulse crosses the threshold; its width is the time over threshold (ToT). After the supply comes up, `out` stays high for about 7 us at typ while the coupling capacitor charges, and events in that time give no pulse of their own (it falls 6.96 us after the start of a 1 us supply ramp; the power bench, run C below) |
| base | analog | out | the comparator input's rest level, a reference diode's gate-source voltage: the restorer holds `cin` there (DC only; 0.244-0.320 V at the four corners, 0.182 V fast and hot at 1.08 V) |
| avdd, avss | supply | | analog supply, 1.08-1.32 V; two bond wires on avss |
| dvdd, dvss | supply | | the output buffer's supply, equal to avdd |

### Setting the threshold

The threshold is a number of photoelectrons below the baseline, and the baseline moves: it is a
reference diode's gate-source voltage, which falls by about 0.6 mV per degree (320.1 mV at -20 C and
258.0 mV at 85 C, slow corners, run C), and the restorer holds `cin` to it (row `base_track`). Never
set the threshold as a fixed voltage. There are two ways.

- **With the DAC (thr_ext low).** The channel's DAC `sabit_thr` sets the comparator's threshold to
  V(rep) - code x LSB, where `rep` is a second replica of the baseline on its own current, so it
  follows the baseline over temperature without loading `base`. For a threshold of k photoelectrons,
  take code = round(k x P / LSB), P the 1-pe peak at the comparator input (15.6-17.5 mV over the
  corners, run C) and LSB the DAC's step (1.18-1.36 mV, run C; row `thr_dnl` holds its steps within half an LSB):
  half a photoelectron is code 7 at typ (6, 6 and 7 at slow_cold, slow_hot and fast_cold; bench
  `train_dac`, run C). A channel on silicon has its own offsets (the comparator's, the replica's against
  `cin`): trim it by stepping the code until the dark-count rate or a known light pulse puts the
  threshold where you want it; the trim search over 30 mismatch samples (bench `trim`) finds codes 4
  to 10 for half a photoelectron and leaves at most 0.036 pe of error (row `trim_residual`, run C).
- **With a bench voltage (thr_ext high).** The comparator takes the `vth` pin through a transmission
  gate. Set vth = V(base) - k x P from the `base` pin: the benches measure P in a 1-pe run and set
  vth = V(base) - P/2 through 1 kOhm. Every row of the specification is judged this way.

Keep supply ripple off the channel. From the board's avdd to the comparator input the channel gains
up to 34.3 V/V (at 100 MHz, typ; 33.9 V/V at 87 MHz at slow_hot), so 0.25 mV of ripple there reaches
half a photoelectron, and 5 mV fires it (rows `supply_rejection` and `supply_rejection_high`, not met;
`make supply-curve`, `doc/data/supply_transfer.csv`; doc/design-notes.md, "Supply ripple: three
attempts"). Feed avdd from a rail filtered next to the chip, and land the SiPM's return
beside the chip's avss bond wires: a voltage between the two drives the SiPM's 45.9 pF.

## State

Every block exists. The five leaves of the channel as it was specified are drawn, each signed off
alone, and every channel bench simulates them as Magic extracts them (the preamplifier's identical fingers
folded, which simulates the same); the threshold DAC `sabit_thr` is a schematic,
not yet drawn, and every channel bench simulates it from its schematic. The real-number model is held
to the transistors at every corner. Met at every corner: zin,
tia_bw, pe_peak, loop_pm, offset, headroom, power, one_pulse, tot_rises, model_delay, dark_peak and
the project's rows but two, the recovery rows and the threshold DAC's rows (thr_dnl, thr_monotonic,
thr_rep, one_pulse_dac, tot_rises_dac, kick_dac, and trim_residual over 30 mismatch samples) among them; `make crossings` meets its seven rows at the
six crossings of the ranges outside the lock's corners. Not met: jitter (out of reach at 6.5 mW,
design review R4-1, the best figure after three recorded attempts) and supply rejection (both of its
rows, the best figures after three recorded attempts). CI prints what is open from `signoff/pending`.
signoff reads each of the lock's three jitter attempts as the name of a file and reports that there is
none (`error jitter: out_of_reach of jitter: there is no file ...`); the lock's entries are the
attempts' descriptions, and the row stands open under `sabit:spec:jitter` either way.

## Results

Source: every drawn leaf extracted from its layout (capacitance, Magic's netlist, the preamplifier's
identical fingers folded into m copies; the decoupling with its wiring's resistance too; the drawn input path's 1.04 ohm in series at `in`), the threshold DAC `sabit_thr` (not
drawn) and the kit's buffers from their netlists. signoff labels such a mixed run "on the schematic".
Run: CI's `signoff run signoff/sabit.toml` on a clean clone of commit 1c4339c (run C of the datasheet;
28 min 41 s for the whole of `.ci/run` on 8 cores), at the corners of the lock: typ (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C), fast_cold (ff, 1.32 V, -20 C). Every
row but the DAC's own runs with the bench threshold (thr_ext high).

| row | limit | typ | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| zin: largest \|Zin\|, 1-100 MHz (ohm) | <= 25 | 17.39 | 15.77 | 21.87 | 14.76 | met |
| tia_bw: transimpedance -3 dB (MHz) | >= 100 | 156.1 | 170.3 | 136.4 | 169.8 | met |
| pe_peak: 1-pe peak at `cin` (mV) | >= 10 | 17.11 | 17.07 | 15.64 | 17.46 | met |
| loop_pm: least loop phase margin (deg) | >= 50 | 57.1 | 57.1 | 58.9 | 57.7 | met |
| loop_ring: ring 170-190 ns after a current step (%) | <= 5 | 0.38 | 0.33 | 0.62 | 0.03 | met |
| offset: comparator offset, sigma of 30 (mV) | <= 1.5 | 0.91 | | | | met (and the 1 mV stretch row) |
| jitter at 1 pe, estimate (ps) | <= 150 | 324.1 | 293.7 | 369.2 | 297.2 | missed: out of reach, best of three attempts |
| power (mW) | <= 6.5 | 6.07 | | | | met |
| headroom: least Vds - vdsat (mV) | >= 0 | 69.0 | 88.1 | 81.3 | 60.1 | met |
| one_pulse: wrong pulses in the train | 0 | 0 | 0 | 0 | 0 | met |
| tot_rises: ToT rises with charge | 1 | 1 | 1 | 1 | 1 | met |
| base_track: \|V(cin) - V(base)\| (mV) | <= 1 | 0.147 | 0.053 | 0.115 | 0.195 | met |
| settle: ring decay after 20 pe (ns) | <= 40 | 1.65 | 1.26 | 15.81 | 1.36 | met (rings fall below the floor) |
| supply_loop: supply loop gain | <= 0.5 | -0.157 | -0.168 | -0.162 | -0.146 | met |
| kick: differential threshold kick (mV) | <= 1 | 0.55 | 0.70 | 0.55 | 0.53 | met |
| supply_rejection: pulses under 5 mV ripple | 0 | 41 | 23 | 23 | 41 | missed |
| supply_rejection_high: share of the run `out` is high under that ripple | 0 | 0.629 | 0.672 | 0.597 | 0.655 | missed |
| recovery: least spacing after 20 pe for a 1-pe pulse of its own (ns) | <= 50 | 30 | 35 | 30 | 30 | met |
| recovery_clipped: the same after a clipped 200 pe (ns) | <= 80 | 50 | 50 | 50 | 70 | met |
| recovery_tot: 1-pe ToT 200 ns after 20 pe against the lone 1-pe ToT (%) | <= 5 | 0.56 | 0.28 | 0.53 | 0.40 | met |
| recovery_tot_clipped: the same after 200 pe (%) | <= 5 | 0.81 | 0.33 | 3.41 | 0.46 | met |
| thr_dnl: the DAC's largest \|DNL\| (LSB) | <= 0.5 | 0.033 | 0.035 | 0.038 | 0.033 | met |
| thr_monotonic: the DAC falls at every code | 1 | 1 | 1 | 1 | 1 | met |
| thr_rep: \|V(rep) - V(base)\| over the codes (mV) | <= 1 | 0.26 | 0.26 | 0.31 | 0.23 | met |
| one_pulse_dac: wrong pulses in the 1, 2, 3-pe train on the DAC's threshold | 0 | 0 | 0 | 0 | 0 | met |
| tot_rises_dac: ToT rises with charge on the DAC's threshold | 1 | 1 | 1 | 1 | 1 | met |
| kick_dac: the kick on the DAC's threshold (mV) | <= 1 | 0.42 | 0.40 | 0.40 | 0.44 | met |
| trim_residual: threshold error after the trim, largest of 30 at typ (pe) | <= 0.1 | 0.036 | | | | met (codes 4 to 10, the stretch row trim_code) |
| tia_bw_mismatch, least of 30 at typ (MHz) | >= 100 | 137.8 | | | | met |
| loop_pm_mismatch, least of 30 at typ (deg) | >= 50 | 51.6 | | | | met |
| headroom_mismatch, least of 30 at typ (mV) | >= 0 | 50.8 | | | | met |
| model_delay: 1-pe arrival delay, model against transistors (%) | <= 10 | 7.95 | 6.47 | 6.86 | 6.53 | met |
| dark_peak: dark-count ToT peak against the 1-pe ToT (%) | <= 10 | 9.18 | 8.19 | 5.32 | 9.26 | met |

Mismatch rows run 30 fixed-seed samples at typ. The block rows run on the drawn block alone in the same
CI run, each SIGNOFF PASS with drc, lvs and pex passed: `signoff run signoff/sabit_preamp.toml` (zin of
the preamplifier alone, at most 19.97 ohm at slow_hot), `signoff/sabit_comp.toml` (offset, 0.91 mV
sigma over 30 samples at typ), `signoff/sabit_acc.toml` (base_match, at most 0.196 mV at fast_cold),
`signoff/sabit_bias.toml` (bias_out, at most 3.45 % at slow_hot) and `signoff/sabit_decap.toml`
(decap_ring, at most 0.82 ns at fast_cold). The train at typ gives ToT 11.28, 16.94 and 19.56 ns for
1, 2 and 3 photoelectrons and a 1-pe arrival delay of 7.39 ns; on the DAC's threshold (code 7, 9.03 mV
below the rest against half the pre-run's 17.11 mV peak) 9.56, 15.65 and 18.28 ns. Stretch rows
(offset <= 1 mV, jitter <= 100 ps, and the trim's code spread) are printed and gate nothing.
model_delay reaches 7.95 % at typ and dark_peak 9.26 % at fast_cold; the model's 1-pe ToT is 9.7 %
short of the transistors' at typ, and the model leaves the restorer's gain-stage pole out
(doc/design-notes.md, "Recovery after large events").

Records of the model at typ (`make tot-curve`, `make dark-count`; committed in `doc/data/`), made on
commit 389a6cc, whose circuits, benches and model are those of run C:

| photoelectrons | 1 | 3 | 10 | 20 |
|---|---|---|---|---|
| ToT, model (ns) | 10.180 | 18.746 | 24.221 | 26.424 |
| ToT, transistors, every leaf extracted (ns) | 11.276 | 19.549 | 26.138 | 29.496 |
| error | -9.72 % | -4.11 % | -7.33 % | -10.42 % (a miss: more than 10 %, listed in `signoff/pending`) |

The dark-count run (2,000 arrivals at 200 kcounts/s, 5 % optical crosstalk: 1,889, 107 and 4 events
of 1, 2 and 3 photoelectrons) gives 1,992 pulses; the first peak of its ToT histogram (0.5 ns bins)
is 10.240 ns against the transistors' 1-pe ToT of 11.276 ns (-9.18 %).

## Layout

![every drawn leaf: sabit_preamp, sabit_comp, sabit_acc, sabit_bias (top, left to right), sabit_decap (below)](doc/img/sabit_layout.png)

Every leaf is drawn. `make layout` runs `layout/sabit_preamp.tcl`, `sabit_comp.tcl`, `sabit_acc.tcl`,
`sabit_bias.tcl` and `sabit_decap.tcl` in Magic on the kit's device generators (shared drawing
procedures in `layout/draw.tcl`) and writes `build/layout/*.gds`. Areas (signoff's area figures, run C
below), in um^2:

| leaf | area | drawn as |
|---|---|---|
| sabit_preamp | 9,004 | M2-M3 one interdigitated array with dummies; Mf and M1 beside the `in` trunk |
| sabit_comp | 1,978 | the pair in common centroid (ABBA/BAAB) with dummies, its loads interdigitated |
| sabit_acc | 5,321 | Cc one 46 x 60 um MIM, its bottom plate (the one with the substrate capacitance, 21 fF) on `in`, the preamplifier's side; the restorer's pair ABBA/BAAB with dummies; its cascoded mirror interdigitated; the reference branch drawn as the pull-up is |
| sabit_bias | 708 | the NMOS mirror one array of 1u/1u fingers with dummies, the cascodes above, the PMOS stack interleaved |
| sabit_decap | 79,385 | two rows of 70 x 70 um MIMs, the damper rppd between them under full via stacks on its heads |
| all five | 96,396 | the core (preamplifier and comparator) 10,982, against a target of 8,000 |

Each leaf is signed off alone by its own configuration (drc, lvs, pex and one row on the block alone):
`signoff/sabit_preamp.toml` (zin), `sabit_comp.toml` (offset), `sabit_acc.toml` (base_match: the rest
level against `base`), `sabit_bias.toml` (bias_out: the output currents against iref) and
`sabit_decap.toml` (decap_ring: the damped tank's decay). `make extracted` takes Magic's extraction
of the preamplifier (`signoff extract`) and folds its identical fingers (`tclsh
layout/fold_fingers.tcl IN OUT`: fingers with the same nets, size and junctions, drain and source in
either order, become one device of m copies; it fails on a garbled number, a parameter given twice or a
netlist with no MOS device). The fold simulates as Magic's netlist does (|Zin| to 2e-7 at typ and
slow_hot) in a quarter of the time; the m copies of a device share one mismatch draw, scaled by their
total area (doc/design-notes.md, "Input impedance on the true extraction"). The other leaves go into
the channel as signoff extracts them, the decoupling with its
wiring's resistance (the damper's 9.6 ohm is the design). `make layout-png` draws the picture above
(KLayout's Python module, `$PYTHON_EXE`).

## The model

`model/sabit_channel.sv` is a real-number model of the channel that reads like its equations (its
header lists them): the SiPM pulse, the preamplifier's transimpedance as poles and zeros with the SiPM
and bond wire, its output clip, the coupling into the restorer's node pb with the restorer's pull-down
as an exponential in pb against its small pull-up (a large event turns the pull-down off and `cin`
recovers at the pull-up's slew, DR-9; the gain stage's pole is left out), the shaping
by Rsh with the comparator's state-dependent input capacitance, seeded noise at `cin` through two poles
matched to the `.noise` spectrum, the comparator's DC transfer, offset and dynamics, and the buffer's
delays. It steps finely from each event until the channel is back at rest and jumps the idle time
exactly, so a dark-count run of 2,000 events over 10 ms takes about 40 s.

Build and run it (Icarus):

    iverilog -g2012 -o build/model/sabit_model model/sabit_channel.sv model/sabit_model_tb.sv
    vvp -n build/model/sabit_model +params=P +events=E +out=O +seed=N [+noise=0] [+fine_ps=F] [+trace=T]

- P: the parameters, one `name value` a line in SI units, `#` starts a comment; the model bench writes
  them at each corner to `model_params.txt` in its run folder
  (`build/signoff/sabit.sim.model/spec/model/typ/` after `signoff sim signoff/sabit.toml model --corner typ`).
- E: the events, one `t_ns npe` a line in rising time; `tclsh model/arrivals.tcl RATE_HZ N XTALK SEED`
  prints N seeded Poisson arrivals at RATE_HZ, each photoelectron firing one more with probability
  XTALK (optical crosstalk).
- O: the output pulses, a header `# rise_ns fall_ns`, then one line a pulse.
- N: the noise's seed (needed with the noise on; `+noise=0` turns it off); F: the fine step in ps
  (100 by default, a convergence check); T: the main run's trace, `t_ns pout_v cin_v cout_v out pb_v`
  (deviations from rest, cout absolute).
- The driver sets the threshold as the benches do, from a noiseless 1-pe pre-run: vth = rest - peak/2;
  with `+thr_code=N` it takes the DAC's threshold at code N instead, thr_off - N x LSB below the rest.
  A missing, garbled, unknown or repeated input stops it through `$fatal`.

The parameters: `sipm_q_c`, `sipm_tau1_s`, `sipm_tau2_s` (the bench SiPM); `pre_zt_ohm` (Zt(0) with
the SiPM and bond wire), `pre_np`, `pre_pK_re_hz`, `pre_pK_im_hz`, `pre_nz`, `pre_zK_re_hz`,
`pre_zK_im_hz` (its poles and zeros, a complex pair once with im > 0); `pre_clip_v`, `pre_clip_m`
(the output clip, drop = x/(1+(x/Vc)^m)^(1/m), fitted to the DC drop against current); `acc_cc_f`,
`acc_cpb_f`, `acc_rsh_ohm` (Cc, pb's own capacitance, Rsh, from the pout -> cin AC run, pb's
conductance taken with a pole whose time constant the parameter file's comment gives); `mb_ib_a`,
`mb_v0_v`, `mb_vs_v` (the restorer's pull-up current and its pull-down's I-V, Is ln^2(1+exp((v-v0)/2vs)),
fitted on pb driven from a source, from 20 % of the pull-up's current to 12 mV above rest);
`cin_rest_v`; `cmp_c1_f`, `cmp_c2_f`, `cmp_r2_ohm` (the comparator's input at rest: C1 in
parallel with R2 in series with C2); `cmp_cb_f`, `cmp_vdr_v`, `cmp_wvd0_v`, `cmp_wvw_v` (how that
capacitance changes with the pair's state, from AC runs in nine states); `noise_rms_v`, `noise_fc_hz`;
`vth_pre_v` (the pre-run's threshold source); `cmp_vos_v` (nominal offset at the corner); `cmp_dc_n`,
`cmp_dcK_x_v`, `cmp_dcK_out_v` (the comparator's DC transfer); `cmp_kr_hz`, `cmp_kf_hz`, `cmp_tau_s`,
`cmp_vw_v` (its dynamics, tau dxa/dt = x - xa and dcout/dt = k vw tanh((xa - F^-1(cout))/vw));
`buf_vm_rise_v`, `buf_td_rise_s`, `buf_vm_fall_v`, `buf_td_fall_s` (the buffer); `thr_off_v`,
`thr_lsb_v` (the threshold DAC: its code-0 threshold against `cin` at rest and its end-point step).

The bench `model` (`benches/model.tcl`, with the decks `benches/model_tia.sp`, `model_acc.sp`,
`model_tr.sp`, `model_cmp.sp`, `model_thr.sp`) runs at each corner through the corner's header and cells: the block
runs and their fits give the parameters; the model and the transistors (the whole top with the SiPM,
threshold at half a photoelectron) each run one photoelectron, and it prints `delay_err_pct`; the model
runs 2,000 dark counts at 200 kcounts/s with 5 % crosstalk and its noise on, and `meas/hist.tcl`'s
first peak against the transistors' 1-pe ToT gives `dark_peak_err_pct`; the model also runs one
photoelectron on the DAC's threshold at the code nearest half its photoelectron (`thr_code_model`,
`tot_model_dac_ns`). Any failed run, fit or
measure exits non-zero; it caches nothing. About 100 s a corner.

## Planted faults

Each fault is a patch in `tests/faults/` with the slip a designer could make; signoff applies it to a
copy of the project, rebuilds, runs the row that the configuration names and expects that row to fail.

| patch | the slip | caught by |
|---|---|---|
| `mf_source_double.patch` | MP2, Mf's current source, at 680 fingers instead of 340 in its schematic and its drawing | row `power` (10.10 mW at rest, run C) |
| `mb_source_ratio.patch` | the restorer's pull-up XMs1 at a tenth of its length (1.25 um instead of 12.5 um), in its schematic and its drawing: it sources many times the current that the pull-down is sized to carry at rest, and `cin` rests far above `base` | row `base_track` (16.05-412.8 mV over the corners, run C) |
| `layout_ring_tie.patch` | the guard-ring ties of the preamplifier's drawing left out | lvs of `signoff/sabit_preamp.toml` |
| `decap_damper_short.patch` | the damper's two metal1 head sheets drawn from the resistor's centre line instead of its heads, so they meet over its body: a strap across Rd shorts the 9.6 ohm that damps the supply tank | lvs of `signoff/sabit_decap.toml` |

Runs: CI's `signoff run signoff/sabit.toml` (faults: 2 of 2 caught), `signoff run
signoff/sabit_preamp.toml` (1 of 1 caught) and `signoff run signoff/sabit_decap.toml` (1 of 1 caught).

## Tools this project needs

`signoff` (the project's sign-off; on PATH), ngspice 45, xschem, Magic, Icarus Verilog (iverilog -g2012
and vvp, for the model), tclsh with tcltest, make, patch, and the IHP SG13G2 kit under `PDK_ROOT`;
KLayout's Python module for the layout picture; Python 3 with matplotlib for the datasheet's plots
(`make plots` installs it into `build/venv`). The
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

`make tot-curve` records the model's time over threshold from 1 to 20 photoelectrons at typ. It runs
the model bench (`signoff sim signoff/sabit.toml model --corner typ --out build/records/model`), whose
block runs write the model's parameters, then `benches/tot_pe.sp` on transistors at 1, 3, 10 and 20
photoelectrons (`--at npe=1,3,10,20`). `tclsh records/tot_curve.tcl PARAMS RUNS CSV` compiles the
model with Icarus and feeds it one event of each size, 2 us apart, noise off; it prints each size's
ToT and arrival delay, model against transistors with the error, lists every point more than 10 % off
as a miss, and writes `doc/data/tot_curve.csv`. About 4 minutes.

`make dark-count` records the model's dark-count run at typ: the model bench and `tot_pe` at 1 pe as
above, then `tclsh records/dark_count.tcl PARAMS RUNS CSV` takes 2,000 arrivals from
`tclsh model/arrivals.tcl 200e3 2000 0.05 1`, runs the model with its noise on (seed 1), writes the
ToT histogram in 0.5 ns bins to `doc/data/dark_hist.csv` and prints its first peak (`meas/hist.tcl`)
against the transistors' 1-pe ToT. About 3 minutes. Both records begin with a comment naming their
generator and run; both scripts stop on a missing, garbled or out-of-date input.

`make jitter-floor` runs the jitter bench at slow_hot (`signoff sim signoff/sabit.toml jitter --corner
slow_hot -j 1 --out build/records/jitter_floor`), whose post script prints the input's series and parallel
noise (`en_nv_rthz`, `in_pa_rthz`); then `tclsh records/jitter_floor.tcl RUN CSV` runs
`benches/jitter_floor.sp` (ngspice alone, ideal elements, outside the IP) with them and prints two floors
of the jitter estimate: (a) an ideal front end on all of 6.5 mW (5.147 mA in an NMOS and a PMOS at
gm/I = 25 /V, e_n 0.223 nV/rtHz, i_n 5 pA/rtHz) and (b) the design's own noise, each with four real poles
placed best by a fixed grid; it writes `doc/data/jitter_floor.csv`. About 2 minutes. `make timing-curve`
runs the bench `timing` at typ and slow_hot with `--at npe=1,2,3,5,10,20`, and `tclsh
records/timing_curve.tcl CSV RUNS...` writes `doc/data/timing_curve.csv`. About 8 minutes.

`make supply-curve` runs the supply bench at typ and slow_hot (extracted core); then `tclsh
records/supply_transfer.tcl CSV typ AC slow_hot AC` writes `doc/data/supply_transfer.csv`: |H| from the
board's avdd to cin - vth from 1 MHz to 1 GHz, and the ripple that reaches half a photoelectron. It
stops on a missing, garbled or out-of-date run or an ngspice error. About 2 minutes. Each record begins
with a comment naming its generator and run.

`make plots` draws the datasheet's curves: the tia, zin and pe1 benches at typ on the schematic and
on the extracted core and the recovery bench at typ on the extracted core (its runs keep `cin` and `vth`
beside `out`), then `doc/plots.py` makes `doc/img/*.png` from those runs and from
`doc/data/*.csv` (the ToT curve, the dark-count histogram, the supply budget and the timing curve with
its floors; it installs matplotlib into `build/venv` if it is missing).
While you design, run one bench at one corner: `signoff sim signoff/sabit.toml BENCH --corner typ`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| zin | AC current into `in`, whole channel, no SiPM, 1-100 MHz, the comparator at rest (vth 7.5 mV below `base`); the terms of Rin from shadow devices | zin_max_ohm, zin_1mhz_ohm, gm1_ms, gds1_ms, gm2_ms, boost_a |
| zin_pre | the preamplifier alone (signoff/sabit_preamp.toml) | zin_max_ohm |
| acc_match | sabit_acc alone (signoff/sabit_acc.toml): bias from the sabit_bias schematic on 10 uA, `in` at the preamplifier's rest level through its output resistance, `out` on the comparator and its buffer; operating point, then 2 us of transient | base_err_mv, drift_mv |
| bias_out | sabit_bias alone (signoff/sabit_bias.toml): 10 uA into iref, a PMOS unit with its cascode on vbp/vbpc (drain at 0.3 V) and an NMOS unit with its cascode on vbn/vbnc (drain at vdd - 0.6 V) | err_pct (the larger \|I_unit / I(iref) - 1\|), the currents and bias voltages |
| ring | sabit_decap alone (signoff/sabit_decap.toml) on the supply bond wires, the channel's 20-pe step of supply current (5.21 mA at rest, +0.46 mA on a 0.1 ns edge); `meas/settle.tcl` on the avdd-avss ring | tau_ns, ring_decayed |
| tia | SiPM and bond wires, v(pout)/i(SiPM); -3 dB from the mid-band maximum | bw_mhz |
| pe1 | one photoelectron; peak at `cin`; `cin` against `base` at rest | peak_mv, base_err_mv |
| loop | Tian double injection: at M1's gate (whole circuit), at M2's gate with g1 held (FVF loop alone), at M1's gate with x held (Mf loop alone) | pm_deg (least), pm_both_deg, pm_fvf_deg, pm_mf_deg |
| loop_step | the unbroken channel, a quarter of a photoelectron's peak current stepped into the SiPM node: overshoot, and the ring 170-190 ns after the step against the one 130-150 ns after it | step_mv, step_overshoot_pct, step_ring_pct, step_ring_growth |
| offset | comparator alone with its load, DC sweep of inp at the `cin` common mode, 30 mismatch samples | vos_mv |
| jitter | `.noise` at `cin` and the comparator's input noise at its trip point, over the 1-pe slope at threshold; the input's series and parallel noise | sigma_ps, the largest contributors, en_nv_rthz, in_pa_rthz, in_fit_dev_pct |
| timing | the jitter deck with `npe` photoelectrons in its timed transient, noise and threshold those of one (no row; for the timing curve) | sigma_ps, slope_mv_ns |
| power | sabit_top from a 1 us supply ramp, mean supply current 12-13 us after its start, once `out` has fallen (a run whose `out` is still high fails); when `out` last falls | p_mw, out_low_us |
| headroom | operating point at the working threshold: Vds - vdsat of the input branch and the comparator's pair and tail, read through shadow devices | margin_mv |
| train | the whole channel fed 1, 2, 3, 1, 2, 3 photoelectrons 200 ns apart; again with seeded noise | wrong_pulses, tot_k_ns, tot_rising, wrong_pulses_noisy |
| kick | the comparator with its real source impedances, one 1-pe event with and without switching | kick_mv |
| settle | one 20-pe event: the decay of the avdd-avss ring; the supply loop's gain from an AC power balance | tau_ns, ring_decayed, supply_loop_gain |
| supply | no event, 5 mV of ripple on the board's avdd at 20, 50, 100, 200 and 400 MHz, from 20 ns after the operating point; its AC transfer to `supply_ac.txt` | ripple_pulses, ripple_high_frac, ripple_cin_mv, rail_gain_max, ground_gain_max |
| recovery | the whole channel: a 1-pe event at swept spacings after 20 pe (30-80 ns) and after a clipped 200 pe (50-120 ns), and 200 ns after each; a lone 1-pe event | space_20pe_ns, space_200pe_ns, tot_err_20pe_pct, tot_err_200pe_pct, tot_lone_ns |
| model | command bench (`benches/model.tcl`): block runs for the model's parameters, the model's and the transistors' 1-pe events, the model's dark-count run (see "The model") | delay_err_pct, dark_peak_err_pct, delay_model_ns, delay_tr_ns, tot_1pe_ns, hist_peak_ns |
| tot_pe | the whole channel, one event of `npe` photoelectrons at 50 ns, threshold from a 1-pe pre-run (no row; for the records) | tot_ns, delay_ns, pulses |
| thr | sabit_thr in the DAC's mode with sabit_bias on 10 uA and sabit_acc for `base` (its `in` at the preamplifier's rest level through its output resistance), the comparator and its buffer as the load; the code a DC sweep over the 64 codes through kit buffers on avdd; `.noise` at codes 7 and 63 | lsb_mv, range_mv, dnl_lsb, inl_lsb, monotonic, rep_err_mv, noise_dac_uv, noise_vthc_uv; `thr_transfer.txt` |
| train_dac | the train's 1, 2, 3, 1, 2, 3 photoelectrons, noiseless, the threshold from the DAC (thr_ext low) at round(peak / 2 / LSB), the peak from a 1-pe pre-run on the bench threshold and the LSB from codes 0 and 63 | code, lsb_mv, pkmv, wrong_pulses, tot_rising |
| kick_dac | the kick bench with the comparator's threshold from the DAC at half a photoelectron | kick_mv |
| trim | command bench (`benches/trim.tcl`, deck `benches/trim.sp`, choice `meas/trim.tcl`), one mismatch sample a run, 30 at typ: the channel's rest, the comparator's trip from a DC sweep of `vth`, the sample's own 1-pe peak, then codes walked at DC from the nominal guess until two adjacent codes bracket half a photoelectron below the rest | code, residual_pe, vos_mv, peak_mv, rest_mv, thr_mv |

A shadow device is one finger of a device at the leaf's finger size, its four terminals driven by
ideal bench sources to the voltages of the channel's nets: it reads vdsat and gm where an extracted
cell's renumbered devices cannot be probed.

## Measurement scripts

The benches call these as `post` scripts; you can run them by hand on any run folder.

`tclsh meas/jitter.tcl WAVEFILE NOISEFILE ?NOISETOTALS? ?INPUTNOISE?` prints `slope_mv_ns`, `sigma_v_uv`
and `sigma_ps`, with NOISETOTALS the five largest noise contributors at `cin` as `noise_<device>_uv`,
and with INPUTNOISE the input's series and parallel noise.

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
- INPUTNOISE: a `wrdata` file of frequency and `inoise_spectrum` (the noise at `cin` referred to the SiPM
  current), with the SiPM's `sipm_ct_f`, `pad_c_f`, `bw_l_h` and `bw_r_ohm` in NOISEFILE. It fits
  S^2 |T|^2 = i_n^2 + e_n^2 |Y|^2 over 10-300 MHz, T = 1/(1 - w^2 L Ct + j w R Ct) and
  Y = j w Cp + j w Ct T (below the bond wire's resonance i_n^2 + (w (Ct + Cp) e_n)^2), and prints
  `en_nv_rthz`, `in_pa_rthz` and `in_fit_dev_pct` (the largest deviation of the density in the band). It
  fails on a spectrum that ends inside the band, a garbled or non-positive density, a missing network
  value, or a term that comes out non-positive.

`tclsh meas/recovery.tcl VLOGIC DIR T0_NS T1_LONE_NS NPE:S1,S2,...` reads the recovery bench's runs in DIR:
`rec_lone.txt` (a lone 1-pe event at T1_LONE_NS) and, for each large size NPE, `rec_NPE_S` (the large
event at T0_NS, a 1-pe event S ns after it). A 1-pe event has its own pulse when the run has exactly two
complete pulses, each rising within 25 ns of its event. It prints `tot_lone_ns` and, for each NPE,
`space_NPEpe_ns` (the least spacing from which every larger one gives the 1-pe event its own pulse; twice
the largest spacing when even that one gives none), `tot_NPEpe_ns` (the 1-pe ToT at the largest spacing),
`tot_err_NPEpe_pct` (its deviation from the lone ToT, absolute; 100 when there is no own pulse) and
`tot_dev_NPEpe_pct` (signed). It fails on a wrong argument count, a garbled run list or a spacing given
twice, a missing or garbled file, a run that starts high (swapped edge) or ends before the 1-pe event's
window, and a lone run without exactly one pulse.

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
bound; a growing ring is an error). It fails on a missing, garbled or truncated file.
`tclsh meas/ripple.tcl VLOGIC WAVEFILE...` reads `cin_vth`, `v(out)`, `win_from` and `win_to` of the supply
bench's runs; inside each run's window (from the ripple's start to the end of the run) it prints
`ripple_pulses` (rising edges), `ripple_high_frac` (the largest share of a window that `out` is at or
above VLOGIC/2, edges interpolated: a latched output reads high, not as one pulse), `ripple_cin_mv` and
`ripple_margin_mv`. It fails on a run that ends before its window, a window that is empty or changes,
`out` high when the ripple starts, or a garbled or missing file.

`meas/wave.tcl` holds the readers that both source (`wave::read`, `wave::names`, `wave::read_raw`,
`wave::number`); every defect of a file is an error that names the file and line. The command
benches `loop` and `model` read ngspice's log and its stderr through `wave::ngspice_log_error` (`wave::ngspice_error` on a text), which gives the first line
that reports an error (a gmin-stepping method that gives way to the next is not one).

`tclsh meas/hist.tcl BIN_NS FILE` prints `hist_events` and `hist_peak_ns` from a model output file: a
header `# rise_ns fall_ns`, then one `rise_ns fall_ns` line a pulse. Bin k holds ToTs in
[k w, (k+1) w), and its centre is (k + 1/2) w. The first peak is the lowest bin that is the greatest
within 1 ns either side (a tie goes to the lower bin) and whose +-1 ns holds at least 5 % of the
events; a parabola through that bin and its two neighbours moves its centre by at most half a bin. It
fails (exit 1, nothing on stdout) on a wrong argument count or a bin width that is not positive; on a
missing or empty file, no header or no pulse; on a garbled line, a value that is not finite or a
negative time; on a fall that is not after its rise, a pulse that starts before the last one ends, or
no peak. As a Tcl library (namespace `hist`) it offers `read_pulses`, `tots`, `per_event`, `bin`,
`centre` and `peak`.

`meas/fit.tcl` holds the numerics and fits that `benches/model.tcl` sources (namespace `fit`): the
table reader `fit::read_rows` (a header line, then rows of numbers), complex arithmetic on `{re im}`
pairs, least squares by Householder QR (`fit::lsq`), polynomial roots (`fit::roots`), Nelder-Mead
(`fit::nm`), level crossings with their direction (`fit::crossings`), linear interpolation
(`fit::interp`, which holds the end value outside its table), and the fits of the model's
parameters, each with its equation beside it: the transimpedance's rational fit (`fit::rational`),
the output clip, the restorer's pull-down current, the shaping and coupling networks, the comparator input's capacitance,
the noise spectrum's total and median frequency, the buffer's thresholds and delays, and the
comparator's dynamics and their cost (`fit::cmp_edges`, `fit::cmp_cost`). Every failure is a Tcl
error with a message, which the bench turns into its non-zero exit: a missing file, a short row or a
field that is not a finite number, fewer than three rows, a rank-deficient least-squares set, a root
that does not check, a division by zero, tables of unequal length, a fit with no valid result or with
parameters of the wrong sign.

`tclsh tests/all.tcl ?tcltest options?` runs every `tests/*.test` in its own tclsh and ends with
`all.tcl: N passed, M failed` (exit 1 on any failure); `tclsh tests/meas.test` runs the measurement
tests alone.

`meas/trim.tcl` is a library that `benches/trim.tcl` sources (namespace `trim`): `trim::parse` reads the
trim search's lines of an ngspice log (`trim_rest`, `trim_trip`, `trim_peak` once each, `trim_code` once a
code run), and `trim::choose ROWS VOS PEAK` gives the code, its error and its residual in photoelectrons:
each code's error e = vthc + vos - (cin - peak/2) falls as the code rises, and the answer is the nearer of
two adjacent codes with e >= 0 and e < 0, or an end of the range. It fails on a missing, garbled or
repeated line, a code outside 0-63, a vthc that does not fall from code to code, a peak that is not
positive, or rows that bracket nothing.

## Files

- `xschem/`: the leaf cells (schematics and symbols: bias, preamplifier, coupling and restorer, comparator,
  decoupling, threshold DAC); `make netlists` writes `build/netlist/`.
- `layout/`: the Magic scripts of the drawn leaves, the finger fold and the layout picture's generator.
- `crossings/`: the configuration of the crossing corners (outside CI).
- `spice/`: `sabit_channel` and `sabit_top`, the levels above the leaves; they hold instances only.
- `benches/`: the ngspice decks, `parts.inc` (SiPM, bond wires, reference, threshold source) and
  `top.inc` (sabit_top on its board); `jitter_floor.sp` stands outside the IP (ideal elements).
- `meas/`: the measurement scripts; `tests/`: their tcltest suite, its cases and the planted faults.
- `model/`: the real-number model, its driver and the dark-count arrivals; `records/`: the generators
  of the records in `doc/data/` (the model's ToT curve and dark-count histogram, the jitter floor, the
  timing curve and the supply budget).
- `doc/datasheet.md`: the datasheet; `doc/plots.py`: its plots (generated into `doc/img/` by
  `make plots`); `doc/img/sabit_layout.png` is generated by `make layout-png`.
- `signoff/`: the configuration, the locked limits (copied, never edited) and the pending list.
- `doc/design_review.rst`: every review finding with the test or run that covers it.
- `doc/design-notes.md`: each design failure met on the way, with its cause and fix.
