# SABIT datasheet

SiPM timing front end, one channel, IHP SG13G2, 1.2 V.

SABIT turns one avalanche of a silicon photomultiplier (SiPM) into a logic edge for a TDC. The
rising edge of `out` marks the arrival of the light; the pulse stays high while the shaped signal is
below the threshold, so its width, the time over threshold (ToT), grows with the charge of the
avalanche: you read the time from the edge and the number of photoelectrons from the width.

- Input for a 45.9 pF SiPM at 8x10^4 gain (12.8 fC a photoelectron), through its bond wire
- |Zin| at most 17.4 ohm from 1 to 100 MHz, transimpedance bandwidth 156 MHz (typ, extracted, run C)
- 17.1 mV at the comparator input for one photoelectron (typ, extracted, run C)
- One output pulse per event; ToT 11.28, 16.94 and 19.56 ns at 1, 2 and 3 photoelectrons (typ, extracted, run C)
- A photoelectron 30-35 ns after a 20-pe event, or 50-70 ns after a clipped 200-pe event, gives its own
  pulse, at every corner (extracted, run C)
- A 6-bit threshold DAC below a replica of the baseline, LSB 1.18-1.36 mV, DNL within 0.04 LSB; after a
  trim search the threshold sits within 0.036 pe of half a photoelectron over 30 mismatch samples (run C)
- 6.07 mW at 1.2 V at rest (typ, extracted, run C); 1.08 to 1.32 V, -20 to 85 C
- Jitter at one photoelectron 324.1 ps rms at typ: the 150 ps target is out of reach at this power
  (see "What is not met" and the timing curve)

Every figure below says where it comes from: **extracted** (every leaf simulated from its drawn
layout, the kit's buffers on `out` from their netlists; signoff calls such a run "on the schematic"
since the buffers are not drawn here), **schematic** (every
block from its schematic) or **model** (the real-number model). Each figure names its run; the runs
are listed under "Runs".

## Block diagram

```
 board                          chip: sabit_top
 SiPM 45.9 pF || i(t)
   --[1.5 nH, 0.15 ohm]-- in --1.04 ohm-- sabit_preamp --pout--> sabit_acc --cin--> sabit_comp --> sg13g2_buf_2 --> out
                                          FVF M1 M2 IB1, IB2      Cc 4.1 pF MIM,    PMOS pair,      on dvdd/dvss
                                          boost Mf + cascode,     Rsh 10 kOhm,      cascoded OTA,
                                          MP2 (gate on in), Rf    baseline          clamp            (TDC input)
                                          M3 = 8 x M2, RL         restorer,        <-- vthc <-- sabit_thr <-- vth (thr_ext high)
                                                                  reference diode   6-bit DAC below a second replica
                                                                  -> base           of the baseline (thr_ext low), code thr0-thr5
 iref 10 uA -------------------> sabit_bias (cascoded mirrors) -> vbp vbpc vbn vbnc
 sabit_decap: avdd-avss 29.4 pF MIM, damped by 9.6 ohm + 58.8 pF; dvdd-dvss 14.7 pF MIM
```

The SiPM current flows into `in`, which the preamplifier holds still (a flipped voltage follower
whose input device is boosted by the Mf-Rf path; after LUCAS, "LUCAS: A CMOS-Based Fast Readout ASIC
for Silicon Photomultipliers - Measurement and Performance Evaluation", Sec. II, eq. 1). The current
leaves as a voltage drop at `pout` (transimpedance N RL). The coupling capacitor Cc passes the pulse
to `cin`, so the preamplifier's offset never reaches the comparator; Rsh with the comparator's input
capacitance shapes the pulse. Between events a baseline restorer holds `cin` at `base`, the gate-source
voltage of a reference diode: a 0.3 uA pull-up against a pull-down whose gate is driven from the
difference by a gain stage of about 18. A pulse cuts the pull-down off, so only the small pull-up
recharges Cc while the pulse lasts, and the channel is ready for the next photoelectron within tens of
nanoseconds of a large event. The comparator's output rises when `cin` falls below its threshold
`vthc`: the `vth` pin, which you set from `base` (thr_ext high), or the channel's threshold DAC, a
code's number of steps below a second replica of the baseline (thr_ext low).

## Pins

`sabit_top` (spice/sabit_top.spice) has the ports `in vth iref out base thr0 thr1 thr2 thr3 thr4 thr5
thr_ext avdd avss dvdd dvss`, in that order.

| pin | type | direction | range, use |
|---|---|---|---|
| in | analog | input (current) | SiPM anode through its bond wire; the avalanche current flows into the pin. Rests at 0.318 V (typ, extracted, run O). 1 to 200 photoelectrons shown (ToT curve, recovery bench) |
| vth | analog | input (voltage) | the bench threshold, taken through a transmission gate while thr_ext is high. Set it to V(base) minus half a photoelectron: 245.7 mV at typ (V(base) 254.2 mV, half a photoelectron 8.48 mV; extracted, run C, the jitter bench). Keep it near V(base): the comparator's common mode is the baseline's, and its offset and headroom rows are run there. The benches drive it through 1 kOhm |
| thr0 ... thr5 | digital | input | the threshold DAC's code, thr0 the least significant bit; CMOS inputs on avdd (avss to avdd), one small inverter's gate each; taken while thr_ext is low (see "Threshold DAC") |
| thr_ext | digital | input | CMOS on avdd: high, the comparator's threshold is the `vth` pin; low, the DAC's |
| iref | analog | input (current) | reference current, 10 uA into the chip; the pin sits at 0.887 V (typ, extracted, run O) |
| out | digital | output | CMOS, dvss to dvdd, from sg13g2_buf_2; low at rest; high from the threshold crossing to the return, the ToT. Run into one sg13g2_buf_1 and 10 fF. After the supply comes up, `out` stays high for about 7 us at typ while the coupling capacitor charges, and events in that time give no pulse of their own (it falls 6.96 us after the start of a 1 us supply ramp; run C, the power bench) |
| base | analog | output (voltage) | the baseline: the restorer holds `cin` at it. 254.2 mV at typ; 320.1, 258.0 and 243.9 mV at slow_cold, slow_hot and fast_cold (extracted, run C); 181.5 mV fast and hot at 1.08 V (run X). `cin` rests within 0.2 mV of it at every corner (row base_track). Its source is the reference diode on a small current from the bias, with a 10 x 10 um MIM: load it with a gate only |
| avdd, avss | supply | | analog supply, 1.08-1.32 V, 5.05 mA at typ at rest (extracted, run C, the power bench); two bond wires on avss |
| dvdd, dvss | supply | | the output buffer's supply, equal to avdd; 0.76 uA at rest (typ, extracted, run O) |

Set the threshold from `base`, never as a fixed voltage: the baseline is the reference diode's
gate-source voltage, which falls by about 0.6 mV per degree (320.1 mV at -20 C, 258.0 mV at 85 C, slow
corners), and the restorer holds `cin` to it. The benches measure the peak of one photoelectron at
`cin` in a first run and set vth = V(base) - peak/2.

Keep supply ripple off avdd, and land the SiPM's return beside the chip's avss bond wires: the
channel fires on 0.24 mV of ripple near 100 MHz, and on 5 mV anywhere from 20 to 200 MHz (see
"What is not met" and the supply budget under "Curves").

## Default conditions

Unless a figure says otherwise, it is at typ:

| item | value |
|---|---|
| process, supply, temperature | tt, avdd = dvdd = 1.2 V, 27 C |
| SiPM | 45.9 pF terminal capacitance; gain 8x10^4 (12.8 fC a photoelectron); current pulse I0 (1 - e^(-t/1.22 ns)) e^(-t/4.22 ns), I0 = 3.915 uA a photoelectron (1.97 uA peak); returned to board ground |
| input connection | bond wire 1.5 nH, 0.15 ohm (1.5 mm of 25 um gold); 0.15 pF pad; the drawn input path's 1.04 ohm (wcs) in series at `in` |
| supplies | ideal board sources, each through one bond wire (avdd, dvdd, dvss) or two in parallel (avss) |
| reference | 10 uA into `iref`, 10 MOhm in parallel |
| threshold | thr_ext high: V(base) - half a photoelectron, from a bench source through 1 kOhm (the DAC's rows: thr_ext low, code nearest half a photoelectron); code pins and thr_ext each at a rail of avdd/avss through 1 kOhm |
| load | one sg13g2_buf_1 and 10 fF on `out` (the TDC's input) |

## Operating conditions

| item | range |
|---|---|
| avdd = dvdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| process | the kit's ss, tt and ff |
| corners run in CI | typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs), slow_hot (ss, 1.08 V, 85 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) |
| crossings run outside CI | ss_cold (ss, 1.08 V, -20 C, nominal passives), ff_hot_low (ff, 1.08 V, 85 C), ff_hot_low_bcs (ff, 1.08 V, 85 C, bcs), ff_hot_high_bcs (ff, 1.32 V, 85 C, bcs), ss_bcs (ss, 1.08 V, 85 C, bcs), ff_wcs (ff, 1.32 V, -20 C, wcs): `make crossings`, run X |

At the crossings the shortest benches meet their rows: zin at most 23.96 ohm (ss_bcs), tia_bw at least
129.9 MHz (ss_bcs), loop_pm at least 54.6 deg (ff_wcs), pe_peak at least 14.9 mV (ff_hot_low_bcs),
base_track at most 0.43 mV and headroom at least 9.4 mV (ff_hot_high_bcs, the comparator's pair), kick
at most 0.66 mV (ss_cold) (run X).

## Results

Schematic figures are at typ (run S); extracted figures are at typ and at the worst of the four
corners (run C, CI's `signoff run signoff/sabit.toml` on a clean clone of commit 1c4339c, every drawn
leaf extracted, the threshold DAC from its schematic, the bench threshold). The schematic column is
older: run S was made before the coupling, bias and decoupling were drawn, with Cc at 46 x 46 um, the
bias's narrower sink cascode (Mnsc), no DAC and the preamplifier's output branch at N = 15 on 1.07 kOhm
with IB1 130 uA; its power was read 3-4 us after the supply ramp. "not run": no such run was made. The DAC's rows are
under "Threshold DAC".

| row | limit | schematic, typ | extracted, typ | extracted, worst (corner) | state |
|---|---|---|---|---|---|
| zin: largest \|Zin\|, 1-100 MHz (ohm) | <= 25 | 16.7 | 17.4 | 21.9 (slow_hot) | met |
| tia_bw: transimpedance -3 dB (MHz) | >= 100 | 167.5 | 156.1 | 136.4 (slow_hot) | met |
| pe_peak: 1-pe peak at `cin` (mV) | >= 10 | 17.8 | 17.1 | 15.6 (slow_hot) | met |
| loop_pm: least loop phase margin (deg) | >= 50 | 62.3 | 57.1 | 57.1 (typ) | met |
| loop_ring: ring 170-190 ns after a current step (%) | <= 5 | not run | 0.38 | 0.62 (slow_hot) | met |
| offset: comparator offset, sigma of 30 samples (mV) | <= 1.5 (stretch 1) | 1.19 | 0.91 | typ only | met; stretch met extracted, missed on the schematic |
| jitter at 1 pe, estimate (ps rms) | <= 150 (stretch 100) | 322.3 | 324.1 | 369.2 (slow_hot) | missed: out of reach |
| power (mW) | <= 6.5 | 6.07 | 6.07 | typ only | met |
| headroom: least Vds - vdsat (mV) | >= 0 | 68.0 | 69.0 | 60.1 (fast_cold) | met |
| one_pulse: wrong pulses in the 1,2,3,1,2,3 pe train | 0 | 0 | 0 | 0 (every corner) | met |
| tot_rises: ToT rises with charge | 1 | 1 | 1 | 1 (every corner) | met |
| base_track: \|V(cin) - V(base)\| (mV) | <= 1 | 0.15 | 0.15 | 0.20 (fast_cold) | met |
| settle: ring decay after 20 pe (ns) | <= 40 | 0.78 | 1.65 | 15.81 (slow_hot) | met |
| supply_loop: supply loop gain | <= 0.5 | -0.055 | -0.157 | -0.146 (fast_cold) | met |
| kick: differential threshold kick (mV) | <= 1 | 0.56 | 0.55 | 0.70 (slow_cold) | met |
| supply_rejection: pulses under 5 mV ripple | 0 | 41 | 41 | 41 (typ, fast_cold) | missed |
| supply_rejection_high: share of the window `out` is high under that ripple | 0 | 0.647 | 0.629 | 0.672 (slow_cold) | missed |
| recovery: least spacing after 20 pe for the 1-pe event's own pulse (ns) | <= 50 | 30 | 30 | 35 (slow_cold) | met |
| recovery_clipped: the same after a clipped 200 pe (ns) | <= 80 | 50 | 50 | 70 (fast_cold) | met |
| recovery_tot: 1-pe ToT 200 ns after 20 pe against the lone 1-pe ToT (%) | <= 5 | 0.01 | 0.56 | 0.56 (typ) | met |
| recovery_tot_clipped: the same after 200 pe (%) | <= 5 | 0.94 | 0.81 | 3.41 (slow_hot) | met |
| tia_bw_mismatch, least of 30 samples (MHz) | >= 100 | not run | 137.8 | typ only | met |
| loop_pm_mismatch, least of 30 samples (deg) | >= 50 | not run | 51.6 | typ only | met |
| headroom_mismatch, least of 30 samples (mV) | >= 0 | not run | 50.8 | typ only | met |

The drawn blocks alone, in the same run C, each SIGNOFF PASS with drc, lvs and pex passed:

| configuration | row | limit | worst (corner) | area (um^2) |
|---|---|---|---|---|
| signoff/sabit_preamp.toml | zin of the preamplifier alone | <= 25 ohm | 19.97 ohm (slow_hot) | 9,004 |
| signoff/sabit_comp.toml | offset of the comparator alone, sigma of 30 samples | <= 1.5 mV | 0.91 mV (typ) | 1,978 |
| signoff/sabit_acc.toml | base_match: \|V(out) - V(base)\| of the coupling alone | <= 1 mV | 0.196 mV (fast_cold) | 5,321 |
| signoff/sabit_bias.toml | bias_out: output units against iref | <= 5 % | 3.45 % (slow_hot) | 708 |
| signoff/sabit_decap.toml | decap_ring: the damped tank's decay | <= 4 ns | 0.82 ns (fast_cold) | 79,385 |

The offset's extracted figure is the drawn comparator (run C; `signoff run signoff/sabit_comp.toml`
gives the same 0.91 mV on the comparator alone). The schematic column has no estimated wire loads on
the preamplifier and comparator (their schematics lost them when the layout took over).

### Typical characteristics

At typ. Schematic: run S; extracted: run C, or run O where named.

| figure | schematic | extracted |
|---|---|---|
| \|Zin\| at 1 MHz (ohm) | not recorded | 10.01 (C) |
| boost A = \|v(g1)/v(in)\| at 1 MHz | not recorded | 17.4 (C) |
| 1-pe peak at `pout` (mV) | not recorded | 24.1 (C) |
| threshold, half a photoelectron below `base` (mV) | not recorded | 245.7 (C) |
| ToT at 1, 2, 3 pe (ns) | 10.49, 15.74, 18.23 (S) | 11.28, 16.94, 19.56 (C) |
| arrival delay of the 1-pe edge (ns) | 6.58 (S) | 7.39 (C) |
| noise at `cin`, `.noise` 10 kHz-10 GHz (mV rms) | not recorded | 1.48 (C) |
| slope of the 1-pe pulse at the threshold (mV/ns) | not recorded | 4.58 (C) |
| comparator input noise at its trip point (uV rms) | not recorded | 44.1 (C) |
| input-referred series and parallel noise, fit over 10-300 MHz | not recorded | 0.599 nV/rtHz, 7.92 pA/rtHz (C) |
| wrong pulses in the train with seeded noise | 0 (S) | 0 at every corner (C) |
| ToT of the lone 1-pe event in the recovery bench (ns) | not recorded | 11.28 (C) |

### The model against the transistors

The model (model/sabit_channel.sv) takes its parameters from block runs at each corner and is held to
the transistors (extracted core). Model figures: run M at typ, run C at every corner; transistor
figures: the runs named in doc/data/tot_curve.csv and doc/data/dark_hist.csv.

| figure | limit | model | transistors | error | state |
|---|---|---|---|---|---|
| model_delay: arrival delay of the 1-pe edge | error <= 10 % | | | 7.95 % at typ and at worst | met (run C) |
| dark_peak: first ToT peak of the dark-count run against the 1-pe ToT (ns) | error <= 10 % | 10.240 | 11.276 | -9.18 % at typ, 9.26 % at worst (fast_cold) | met (runs M and C) |
| ToT at 1 pe (ns) | | 10.180 | 11.276 | -9.72 % | run M |
| ToT at 3 pe (ns) | | 18.746 | 19.549 | -4.11 % | run M |
| ToT at 10 pe (ns) | | 24.221 | 26.138 | -7.33 % | run M |
| ToT at 20 pe (ns) | | 26.424 | 29.496 | -10.42 % | run M; a miss of the record's 10 % check, in `signoff/pending` |
| dark-count run: 2,000 arrivals at 200 kcounts/s, 5 % crosstalk (1,889 / 107 / 4 events of 1 / 2 / 3 pe) | | 1,992 pulses | | | run M |

At every corner (run C, the model bench; |model - transistors| / transistors):

| corner | arrival delay | dark-count peak against the 1-pe ToT |
|---|---|---|
| typ | 7.95 % | 9.18 % |
| slow_cold | 6.47 % | 8.19 % |
| slow_hot | 6.86 % | 5.32 % |
| fast_cold | 6.53 % | 9.26 % |

The model reads its parameters from block runs at the same corner: the transimpedance's poles and
zeros with the SiPM and bond wire, the output clip, the coupling and shaping, the restorer's pull-down
against its pull-up, fitted on pb itself, the noise at `cin` and its spectrum, the comparator's DC
transfer, offset, input capacitance and dynamics, and the buffer's delays (README.md, "The model").
It leaves the restorer's gain-stage pole out, and its ToT comes out short of the transistors' by 4 to 10
% from 1 to 20 photoelectrons at typ (9.7 % at 1 pe, 10.4 % at 20 pe): dark_peak, which compares the
model's histogram with the transistors' 1-pe ToT, sits 0.7 to 4.7 points inside its limit. The transimpedance
is fitted with 4 zeros and 8 poles at every corner (rms log error 0.003-0.008).

## Threshold DAC

`sabit_thr` sets the comparator's threshold `vthc` to V(rep) - code x LSB while thr_ext is low. `rep` is
a second replica of the baseline (the reference diode's twin on its own current), so it follows `base`
over process, supply and temperature and leaves `base` unloaded. Six binary current sinks of about 22
nA a unit are steered by the code bits either through a 59 kOhm resistor (the step) or straight into
`rep`, so the replica's current does not change with the code. A 2.9 pF MIM behind the mode switch
filters the DAC's noise and takes the comparator's kick. It draws about 8.5 uA. It is a schematic and is
not drawn yet.

To set a threshold of k photoelectrons, take code = round(k x P / LSB), P the 1-pe peak at `cin` (row
pe_peak). The comparator's offset and the replica's mismatch against `cin` move the trip level by a
few millivolts from channel to channel: trim each channel's code (the trim search below finds it from
the channel's own rest, offset and peak).

| figure | limit | typ | slow_cold | slow_hot | fast_cold | state |
|---|---|---|---|---|---|---|
| LSB, end-point (mV) | | 1.252 | 1.338 | 1.355 | 1.177 | |
| range, codes 0 to 63 (mV) | | 78.9 | 84.3 | 85.4 | 74.2 | |
| thr_dnl: largest \|DNL\| (LSB) | <= 0.5 | 0.033 | 0.035 | 0.038 | 0.033 | met |
| INL, end-point fit (LSB) | | 0.53 | 0.55 | 0.57 | 0.52 | no row |
| thr_monotonic | 1 | 1 | 1 | 1 | 1 | met |
| thr_rep: \|V(rep) - V(base)\| over the codes (mV) | <= 1 | 0.26 | 0.26 | 0.31 | 0.23 | met |
| the DAC's noise at `vdac`, the larger of codes 7 and 63, 10 kHz-10 GHz (uV rms) | <= 100 (design aim) | 82.4 | 77.0 | 83.3 | 81.3 | met |
| train_dac: the code nearest half a photoelectron | | 7 | 6 | 6 | 7 | |
| one_pulse_dac: wrong pulses in the 1, 2, 3-pe train on the DAC's threshold | 0 | 0 | 0 | 0 | 0 | met |
| tot_rises_dac: ToT rises with charge on the DAC's threshold | 1 | 1 | 1 | 1 | 1 | met |
| kick_dac: differential threshold kick on the DAC's threshold (mV) | <= 1 | 0.42 | 0.40 | 0.40 | 0.44 | met |

All from run C (benches thr, train_dac and kick_dac). The noise figure is taken at the DAC's output behind
its mode switch, with the bias bus and a little of the comparator's noise thrown back through its gate,
so it overstates the DAC alone.

Over 30 mismatch samples at typ (bench trim, run C), the trim search finds codes 4 to 10 for half a
photoelectron and leaves at most 0.036 pe between the trip level and half the sample's own peak below
its own rest (row trim_residual, at most 0.1 pe: met); the comparator's offset spreads -2.53 to +2.66 mV and the
replica against `cin` -2.85 to +2.95 mV in those samples.

![threshold DAC](img/sabit_thr.png)

*The DAC's transfer at typ: the threshold below `base` against the code, and each step's DNL with the
0.5 LSB limit. Data: `make plots`, the thr bench at typ (run P).*

## Power

6.07 mW at typ, 1.2 V, extracted (run C): the mean supply current from 12 to 13 us after a 1 us supply
ramp, with no event, once the coupling capacitor has charged and `out` has fallen (6.96 us after the
ramp's start). The analog supply takes 5.05 mA (run C), the threshold DAC about 8.5 uA of it; the
restorer draws about 21 uA of it, the preamplifier's output branch 0.24 mA. The output buffer's supply
draws 0.76 uA at rest (run O), and its switching current per pulse was not run. Run S's schematic
figure, 6.07 mW, is older (3-4 us after the ramp, before the output branch became N = 8).

## Area

Every leaf is drawn; the areas are signoff's area figures of each layout (its `figures:` line,
run C).

| part | area (um^2) | source |
|---|---|---|
| sabit_preamp, drawn | 9,004 | `signoff run signoff/sabit_preamp.toml` |
| sabit_comp, drawn | 1,978 | `signoff run signoff/sabit_comp.toml` |
| **drawn core** (preamplifier and comparator) | **10,982** | against a target of 8,000 |
| sabit_acc, drawn: Cc (46 x 60 um MIM), the restorer, Rsh, Rg, Cb | 5,321 | `signoff run signoff/sabit_acc.toml` |
| sabit_bias, drawn: the cascoded mirrors and their resistors | 708 | `signoff run signoff/sabit_bias.toml` |
| **channel without its decoupling** | **17,011** | |
| sabit_decap, drawn: 12 MIMs of 70 x 70 um on avdd-avss with the 9.6 ohm damper, 2 on dvdd-dvss | 79,385 | `signoff run signoff/sabit_decap.toml` |
| **channel with bias and decoupling** | **96,396** | the sum of the five; the top level's wiring between them is not drawn |

The decoupling is 83 % of the total. Of the drawn core, the input MIM of the current reuse (3,600
um^2) came with the jitter attempts.

![every drawn leaf](img/sabit_layout.png)

*The drawn leaves, from `make layout-png` (the GDS of `make layout`): top row sabit_preamp,
sabit_comp, sabit_acc and sabit_bias, left to right; below them sabit_decap (its 14 MIMs in two rows,
the damper between them).*

## What is not met

The first two are rows of the specification and stand in `signoff/pending` with their best figures;
the others are aims and budgets that no row gates.

- **Jitter at one photoelectron.** 324.1 ps rms at typ, 369.2 ps at slow_hot, 293.7 ps at slow_cold
  and 297.2 ps at fast_cold (extracted, run C), against 150 ps (stretch 100 ps). It is out of reach at
  6.5 mW (design review R4-1) and this is the best of three recorded attempts (current reuse, the
  parallel noise terms, shaping and current; doc/design-notes.md, "Jitter: three attempts"). The
  floor deck `benches/jitter_floor.sp` (run F) puts an ideal front end with all of 6.5 mW in its input
  devices at 140.1 ps (e_n 0.223 nV/rtHz, i_n 5 pA/rtHz, four best-placed poles, 85 C), and the
  design's own input noise at slow_hot (e_n 0.728 nV/rtHz, i_n 8.03 pA/rtHz) at 343.7 ps: the shaping
  is within 8 % of the best for that noise, and the distance to 150 ps is in the noise itself. Above
  one photoelectron the edge steepens: 177 ps at 2 pe, 139 ps at 3 and 107 ps at 5 (typ, run T; the
  timing curve below). The figure is an estimate: integrated `.noise` over the slope of a 1-pe
  transient at the threshold.
- **Supply rejection.** With 5 mV of ripple on the board's avdd at 20, 50, 100, 200 and 400 MHz and no
  event, the channel gives 41 pulses at typ and at fast_cold and 23 at slow_cold and slow_hot, and
  `out` is high for up to 0.67 of a run (slow_cold; extracted, run C). From 20 to 200 MHz `out` follows
  the ripple, one pulse a cycle or fewer; at 400 MHz it stays low. The supply budget below gives the
  ripple that reaches half a photoelectron at each frequency: 0.25 mV at 100 MHz (typ) and 0.23 mV at
  87 MHz (slow_hot), run U. A voltage between the chip's ground landing and the SiPM's return drives
  the SiPM's capacitance into `in`, so land the SiPM's return beside the chip's avss bond wires. Three
  recorded attempts on chip missed (doc/design-notes.md, "Supply ripple: three attempts"); what would
  hold the row, a rail for the preamplifier held against avss from 1 to 400 MHz, needs far more MIM than
  the core or a regulator with a loop past 400 MHz.
- **The baseline after a large event.** 50 ns after the start of a 20-pe event the baseline is still
  2.8 mV above its rest (3.2 mV at 60 ns), against an aim of about 2 mV; after a clipped 200-pe event
  3.8 mV at 70 ns (typ, extracted, run P). The recovery rows are met, but a photoelectron in that time
  gives a pulse up to 50 % short (60 % after 200 pe) and 0.8-1.4 ns late (up to 1.7 ns after 200 pe):
  see "Reading the recovery" under "Curves".
- **The threshold DAC is not drawn.** `sabit_thr` is simulated from its schematic in every channel
  bench; its area (a 44 x 44 um MIM, a 59 kOhm rppd, about 60 devices) is not in the area table.
- **Core area.** 10,982 um^2 against the 8,000 um^2 target (the input MIM of the current reuse, 3,600
  um^2, and the cascode came with the jitter attempts; C1b with the recovery; run C).
- **Comparator delay.** 2.7 ns at 5 mV of overdrive at slow_hot against a 2 ns budget (no row gates
  it; doc/design-notes.md, "Comparator at the working threshold"); it adds to the channel's arrival
  delay, 7.39 ns at typ (run C).

## Curves

![transimpedance](img/sabit_tia.png)

*Transimpedance |v(pout)/i(SiPM)| against frequency at typ, with the SiPM, its bond wire and the
supply wires: schematic (dashed) and extracted (solid). Data: `make plots`, the tia bench
(`signoff sim signoff/sabit.toml tia --corner typ --samples 0`, with and without `--schematic`; run P).
The -3 dB point is taken from the mid-band maximum.*

![input impedance](img/sabit_zin.png)

*|Zin| at `in` against frequency, 1 to 100 MHz, typ, the whole channel without the SiPM: schematic
(dashed) and extracted (solid), with the 25 ohm limit. Data: `make plots`, the zin bench at typ,
with and without `--schematic` (run P).*

![one photoelectron at cin](img/sabit_pe1.png)

*One photoelectron at the comparator input `cin`, typ, starting at 20 ns: schematic (dashed) and
extracted (solid), with each run's working threshold (dotted), V(base) - peak/2. The comparator stays in
one state in this run (vth 50 mV above the baseline), so the trace carries no switching kick. Data: `make
plots`, the pe1 bench at typ, with and without `--schematic` (run P).*

![recovery after a large event](img/sabit_recovery.png)

*A large event, then one photoelectron, at typ (extracted): `cin - vth` with `out`'s pulses shaded.
Top: 20 pe at 20 ns and 1 pe 30 ns after it, the least spacing of the recovery row. Bottom: a clipped
200 pe and 1 pe 50 ns after it. The dotted trace is the same photoelectron alone. Data: `make plots`,
the recovery bench at typ (`signoff sim signoff/sabit.toml recovery --corner typ`, run P).*

Reading the recovery (run P; `doc/plots.py` prints the table from the recovery bench's runs at typ).
The large event leaves the baseline above its rest while it comes back: the pull-up's charge during the
pulse and the high-pass's return of the pulse's area (a lone photoelectron overshoots its rest too,
by less). A photoelectron that arrives then gives its own pulse, but it starts from a higher
baseline: its edge comes late and its ToT short, so the TDC times it late and reads it as less charge.
200 ns after the large event both are back within 0.8 %.

| after | 1 pe at (ns after the event) | baseline above rest (mV) | edge against the lone event's (ns) | ToT (ns) | ToT against the lone 11.27 ns |
|---|---|---|---|---|---|
| 20 pe | 30 | -2.42 | +1.006 | 7.60 | -32.6 % |
| 20 pe | 35 | +0.63 | +0.917 | 7.38 | -34.5 % |
| 20 pe | 40 | +2.09 | +1.014 | 6.84 | -39.4 % |
| 20 pe | 45 | +2.49 | +1.172 | 6.28 | -44.3 % |
| 20 pe | 50 | +2.84 | +1.293 | 5.86 | -48.0 % |
| 20 pe | 55 | +3.09 | +1.363 | 5.63 | -50.1 % |
| 20 pe | 60 | +3.23 | +1.355 | 5.67 | -49.8 % |
| 20 pe | 70 | +3.10 | +1.105 | 6.59 | -41.6 % |
| 20 pe | 80 | +2.49 | +0.776 | 7.90 | -29.9 % |
| 20 pe | 200 | -0.05 | -0.013 | 11.34 | +0.6 % |
| 200 pe, clipped | 50 | +2.79 | +1.402 | 5.43 | -51.9 % |
| 200 pe, clipped | 60 | +3.47 | +1.704 | 4.50 | -60.1 % |
| 200 pe, clipped | 70 | +3.78 | +1.705 | 4.52 | -59.9 % |
| 200 pe, clipped | 80 | +3.52 | +1.288 | 5.90 | -47.7 % |
| 200 pe, clipped | 90 | +2.74 | +0.855 | 7.55 | -33.0 % |
| 200 pe, clipped | 100 | +1.91 | +0.538 | 8.87 | -21.3 % |
| 200 pe, clipped | 120 | +0.75 | +0.188 | 10.38 | -7.9 % |
| 200 pe, clipped | 200 | +0.04 | +0.015 | 11.18 | -0.8 % |

If you use ToT for energy or a walk correction, drop or flag a pulse that starts within 200 ns of a
large event's edge: 80 ns after 20 pe its ToT is still 30 % short, and 120 ns after a clipped 200 pe 8 %
short (no spacing between those and 200 ns was run).

![jitter against photoelectrons](img/sabit_timing.png)

*The timing curve: rms jitter against the pulse's charge at the half-photoelectron threshold, noise
and threshold those of one photoelectron, the slope of each pulse at the crossing (an estimate),
extracted core, typ and slow_hot; the two floors of `benches/jitter_floor.sp` at one photoelectron
beside it. Data: doc/data/timing_curve.csv (`make timing-curve`, run T) and doc/data/jitter_floor.csv
(`make jitter-floor`, run F).*

| photoelectrons | 1 | 2 | 3 | 5 | 10 | 20 |
|---|---|---|---|---|---|---|
| jitter, typ (ps rms) | 324.1 | 176.9 | 138.9 | 107.4 | 80.7 | 62.9 |
| jitter, slow_hot (ps rms) | 369.2 | 206.0 | 162.2 | 126.4 | 95.7 | 74.6 |
| slope at the threshold, typ (mV/ns) | 4.58 | 8.40 | 10.70 | 13.83 | 18.40 | 23.63 |

| floor at 1 pe (run F) | e_n (nV/rtHz) | i_n (pA/rtHz) | poles (MHz) | floor (ps) |
|---|---|---|---|---|
| (a) ideal front end on 6.5 mW, 85 C | 0.223 | 5 | 200, 200, 238, 238 | 140.1 |
| (b) the design's own noise, slow_hot | 0.728 | 8.03 | 119, 141, 141, 141 | 343.7 |

![supply budget](img/sabit_supply.png)

*The board designer's supply budget: |H| from the board's avdd to `cin - vth` from 1 MHz to 1 GHz
(top), and the ripple on the board's avdd that reaches half a photoelectron at each frequency
(bottom), extracted core, typ and slow_hot, at rest with the threshold set. Data:
doc/data/supply_transfer.csv (`make supply-curve`, run U): at most 34.3 V/V at 100 MHz (typ) and 33.9
V/V at 87 MHz (slow_hot), so 0.25 and 0.23 mV of ripple there reach half a photoelectron (8.53 and
7.75 mV). Keep the board's analog rail below that curve.*

![ToT against photoelectrons](img/sabit_tot_curve.png)

*Time over threshold from 1 to 20 photoelectrons at typ: the model (line), and the transistors
(extracted core) at 1, 3, 10 and 20 photoelectrons with the model's error beside each. Data:
doc/data/tot_curve.csv from `make tot-curve` (run M). The model is 4.1 to 10.4 % short of the
transistors at the four points; 20 pe is past the record's 10 % check.*

![dark-count histogram](img/sabit_dark_hist.png)

*ToT histogram of a dark-count run at 200 kcounts/s on the bench SiPM, with optical crosstalk, typ,
from the model with its noise on; the dashed line is the transistors' 1-pe ToT (extracted core).
Data: doc/data/dark_hist.csv from `make dark-count` (run M): 1,992 pulses, first peak 10.240 ns
against the transistors' 11.276 ns (-9.18 %).*

## Runs

- **C**: CI's `bash .ci/run` on a clean clone of commit 1c4339c with an empty HOME (28 min 41 s on 8
  cores): `signoff run signoff/sabit.toml` at typ, slow_cold, slow_hot and fast_cold, every drawn leaf
  extracted (capacitance, Magic's netlist; the preamplifier's identical fingers folded into m copies,
  which simulates the same; the decoupling with its wiring's resistance), the threshold DAC from its
  schematic, mismatch rows 30 fixed-seed samples at typ, the planted faults; `signoff run` of each leaf's own configuration
  (signoff/sabit_preamp.toml, sabit_comp.toml, sabit_acc.toml, sabit_bias.toml, sabit_decap.toml).
  Its figures are README.md's "Results"; the per-device figures above (noise, boost, `pout`) are from
  the same run's bench logs.
- **S**: `signoff sim signoff/sabit.toml BENCH -j 1 --corner typ --schematic --samples 0`, one bench
  at a time, for zin, tia, pe1, loop, jitter, power, headroom, train, kick, settle, supply and
  recovery; offset the same without `--samples 0` (30 samples). Every block from its schematic.
- **P**: `make plots` on commit 389a6cc (the circuits of run C): the tia, zin and pe1 benches at typ
  with and without `--schematic` (`--samples 0`; schematic at typ: zin 14.44 ohm, tia_bw 197.2 MHz,
  pe_peak 17.39 mV, newer than run S), the recovery and thr benches at typ on the extracted channel, then
  doc/plots.py on those runs and on doc/data/*.csv.
- **O**: the operating point at typ of the deck that CI's run on 637896f (run C's circuits) wrote for
  pe1 (every drawn leaf extracted, the DAC's schematic, the bench threshold), by hand in ngspice with
  `op` in place of its control block and the threshold at V(base) - 8.56 mV: the pin voltages and the
  dvdd current at rest.
- **M**: the model (model/sabit_channel.sv, in Icarus) with its parameters from the model bench's block
  runs at typ: `make tot-curve` and `make dark-count` (0.5 ns histogram bins, seed 1), on commit 389a6cc
  (the circuits, benches and model of run C). Runs F, T and U were made on the same commit.
- **F**: `make jitter-floor`: the jitter bench at slow_hot (extracted), then `benches/jitter_floor.sp`
  with its e_n and i_n (doc/data/jitter_floor.csv).
- **T**: `make timing-curve`: the bench timing at typ and slow_hot, `--at npe=1,2,3,5,10,20`
  (doc/data/timing_curve.csv).
- **U**: `make supply-curve`: the supply bench's AC run at typ and slow_hot (doc/data/supply_transfer.csv).
- **X**: `make crossings`: `signoff run crossings/sabit_crossings.toml -j 4` on 1c3d448, the shortest
  benches at the six crossings of the ranges, every drawn leaf extracted (doc/design-notes.md,
  "Crossings").
