# SABIT datasheet

SiPM timing front end, one channel, IHP SG13G2, 1.2 V.

SABIT turns one avalanche of a silicon photomultiplier (SiPM) into a logic edge for a TDC. The
rising edge of `out` marks the arrival of the light; the pulse stays high while the shaped signal is
below the threshold, so its width, the time over threshold (ToT), grows with the charge of the
avalanche: you read the time from the edge and the number of photoelectrons from the width.

- Input for a 45.9 pF SiPM at 8x10^4 gain (12.8 fC a photoelectron), through its bond wire
- |Zin| at most 16.9 ohm from 1 to 100 MHz, transimpedance bandwidth 144 MHz (typ, extracted)
- 15.2 mV at the comparator input for one photoelectron (typ, extracted)
- One output pulse per event; ToT 9.82, 14.50 and 16.30 ns at 1, 2 and 3 photoelectrons (typ, extracted)
- 6.30 mW at 1.2 V (typ, extracted); 1.08 to 1.32 V, -20 to 85 C
- Jitter at one photoelectron 315 ps rms at typ: the 150 ps target is not met (see "What is not met")

Every figure below says where it comes from: **extracted** (the preamplifier and comparator
simulated from their drawn layouts, the bias, coupling and the kit's buffers as schematics; signoff
calls such a run "on the schematic" since not every block is drawn), **schematic** (every block from
its schematic) or **model** (the real-number model). Each figure names its run; the runs are listed
under "Runs".

## Block diagram

```
 board                          chip: sabit_top
 SiPM 45.9 pF || i(t)
   --[1.5 nH, 0.15 ohm]-- in --1.04 ohm-- sabit_preamp --pout--> sabit_acc --cin--> sabit_comp --> sg13g2_buf_2 --> out
                                          FVF M1 M2 IB1, IB2      Cc 3.2 pF MIM     PMOS pair,      on dvdd/dvss
                                          boost Mf + cascode,     Mb diode,         cascoded OTA,
                                          MP2 (gate on in), Rf    Rsh 10 kOhm       clamp            (TDC input)
                                          M3 = 15 x M2, RL        replica -> base  <-- vth (through 1 kOhm)
 iref 10 uA -------------------> sabit_bias (cascoded mirrors) -> vbp vbpc vbn vbnc
 avdd/avss: sabit_decap (29.4 pF MIM, damped by 9.6 ohm + 58.8 pF)   dvdd/dvss: 14.7 pF MIM
```

The SiPM current flows into `in`, which the preamplifier holds still (a flipped voltage follower
whose input device is boosted by the Mf-Rf path; after LUCAS, "LUCAS: A CMOS-Based Fast Readout ASIC
for Silicon Photomultipliers - Measurement and Performance Evaluation", Sec. II, eq. 1). The current
leaves as a voltage drop at `pout` (transimpedance N RL). The coupling capacitor Cc passes the pulse
to `cin`, where a large diode Mb sets the baseline, so the preamplifier's offset never reaches the
comparator; Rsh with the comparator's input capacitance shapes the pulse. The comparator's output
rises when `cin` falls below `vth`. `base` is a replica of the baseline at `cin`, for you to set the
threshold from.

## Pins

`sabit_top` (spice/sabit_top.spice) has the ports `in vth iref out base avdd avss dvdd dvss`, in that
order.

| pin | type | direction | range, use |
|---|---|---|---|
| in | analog | input (current) | SiPM anode through its bond wire; the avalanche current flows into the pin. Rests at 0.317 V (typ, extracted, run O). 1 to 20 photoelectrons shown (ToT curve, settle bench) |
| vth | analog | input (voltage) | comparator threshold. Set it to V(base) minus half a photoelectron: 245.5 mV at typ (V(base) 253.2 mV, half a photoelectron 7.6 mV; extracted, run P). Keep it near V(base): the comparator's common mode is the baseline's, and its offset and headroom rows are run there. The benches drive it through 1 kOhm |
| iref | analog | input (current) | reference current, 10 uA into the chip; the pin sits at 0.879 V (typ, extracted, run O) |
| out | digital | output | CMOS, dvss to dvdd, from sg13g2_buf_2; low at rest; high from the threshold crossing to the return, the ToT. Run into one sg13g2_buf_1 and 10 fF |
| base | analog | output (voltage) | DC replica of the baseline at `cin`: 253.2 mV at typ (extracted, run P); about 0.24-0.32 V over the corners; it follows `cin` within 0.002 mV at every corner (row base_track). Its source is a diode on a small replica current: load it with a gate only |
| avdd, avss | supply | | analog supply, 1.08-1.32 V, 5.25 mA at typ (schematic, run S); two bond wires on avss |
| dvdd, dvss | supply | | the output buffer's supply, equal to avdd; 1.6 uA at rest (typ, schematic, run S) |

Set the threshold from `base`, never as a fixed voltage: the baseline follows Mb's gate-source
voltage, which falls by about 1 mV per degree, and `base` follows it. The benches measure the peak
of one photoelectron at `cin` in a first run and set vth = V(base) - peak/2.

Keep supply ripple off avdd, and land the SiPM's return beside the chip's avss bond wires: the
channel fires on about 0.2 mV of ripple near 100 MHz, and on 5 mV anywhere from 20 to 400 MHz (see
"What is not met").

## Default conditions

Unless a figure says otherwise, it is at typ:

| item | value |
|---|---|
| process, supply, temperature | tt, avdd = dvdd = 1.2 V, 27 C |
| SiPM | 45.9 pF terminal capacitance; gain 8x10^4 (12.8 fC a photoelectron); current pulse I0 (1 - e^(-t/1.22 ns)) e^(-t/4.22 ns), I0 = 3.915 uA a photoelectron (1.97 uA peak); returned to board ground |
| input connection | bond wire 1.5 nH, 0.15 ohm (1.5 mm of 25 um gold); 0.15 pF pad; the drawn input path's 1.04 ohm (wcs) in series at `in` |
| supplies | ideal board sources, each through one bond wire (avdd, dvdd, dvss) or two in parallel (avss) |
| reference | 10 uA into `iref`, 10 MOhm in parallel |
| threshold | V(base) - half a photoelectron, from a bench source through 1 kOhm |
| load | one sg13g2_buf_1 and 10 fF on `out` (the TDC's input) |

## Operating conditions

| item | range |
|---|---|
| avdd = dvdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| process | the kit's ss, tt and ff |
| corners run | typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs), slow_hot (ss, 1.08 V, 85 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) |

Fast and hot at 1.08 V lies inside these ranges but outside the corners run in CI; there the input
branch leaves saturation (see "What is not met").

## Results

Schematic figures are at typ (run S); extracted figures are at typ and at the worst of the four
corners (run C, CI's `signoff run signoff/sabit.toml` on a clean clone). "not run": no such run was
made.

| row | limit | schematic, typ | extracted, typ | extracted, worst (corner) | state |
|---|---|---|---|---|---|
| zin: largest \|Zin\|, 1-100 MHz (ohm) | <= 25 | 17.0 | 16.9 | 21.1 (slow_hot) | met |
| tia_bw: transimpedance -3 dB (MHz) | >= 100 | 158.2 | 144.4 | 128.3 (slow_hot) | met |
| pe_peak: 1-pe peak at `cin` (mV) | >= 10 | 15.5 | 15.2 | 14.3 (slow_hot) | met |
| loop_pm: least loop phase margin (deg) | >= 50 | 68.1 | 62.6 | 62.2 (slow_hot) | met |
| offset: comparator offset, sigma of 30 samples (mV) | <= 1.5 (stretch 1) | 1.19 | 0.91 | typ only | met; stretch met extracted, missed on the schematic |
| jitter at 1 pe, estimate (ps rms) | <= 150 (stretch 100) | 324.5 | 315.5 | 356.8 (slow_hot) | missed |
| power (mW) | <= 6.5 | 6.31 | 6.30 | typ only | met |
| headroom: least Vds - vdsat (mV) | >= 0 | 80.7 | 80.7 | 46.3 (slow_hot) | met |
| one_pulse: wrong pulses in the 1,2,3,1,2,3 pe train | 0 | 0 | 0 | 0 (every corner) | met |
| tot_rises: ToT rises with charge | 1 | 1 | 1 | 1 (every corner) | met |
| base_track: \|V(cin) - V(base)\| (mV) | <= 1 | 0.0013 | 0.001 | 0.002 (fast_cold) | met |
| settle: ring decay after 20 pe (ns) | <= 40 | 1.37 | 1.31 | 1.58 (slow_cold) | met |
| supply_loop: supply loop gain | <= 0.5 | -0.063 | -0.066 | 0.003 (fast_cold) | met |
| kick: differential threshold kick (mV) | <= 1 | 0.49 | 0.45 | 0.57 (slow_cold) | met |
| supply_rejection: pulses under 5 mV ripple | 0 | 18 | 18 | 22 (slow_hot) | missed |
| tia_bw_mismatch, least of 30 samples (MHz) | >= 100 | not run | 127.4 | typ only | met |
| loop_pm_mismatch, least of 30 samples (deg) | >= 50 | not run | 60.3 | typ only | met |
| headroom_mismatch, least of 30 samples (mV) | >= 0 | not run | 66.0 | typ only | met |

The offset's extracted figure is the drawn comparator (run C; `signoff run signoff/sabit_comp.toml`
gives the same 0.91 mV on the comparator alone). The schematic column has no estimated wire loads on
the preamplifier and comparator (their schematics lost them when the layout took over).

### Typical characteristics

At typ. Schematic: run S; extracted: run C where the README records it, else run P or J as named.

| figure | schematic | extracted |
|---|---|---|
| transimpedance in mid-band, \|v(pout)/i\| (kOhm) | 13.4 (S) | 13.5 (P) |
| \|Zin\| at 1 MHz (ohm) | 10.8 (S) | 10.4 (P) |
| boost A = \|v(g1)/v(in)\| at 1 MHz | 18.1 (S) | 19.3 (P) |
| 1-pe peak at `pout` (mV) | 24.3 (S) | 23.5 (P) |
| threshold, half a photoelectron below `base` (mV) | 245.4 (S) | 245.5 (P) |
| ToT at 1, 2, 3 pe (ns) | 9.60, 14.00, 15.81 (S) | 9.82, 14.50, 16.30 (C) |
| arrival delay of the 1-pe edge (ns) | 6.67 (S) | 7.37 (C) |
| noise at `cin`, `.noise` 10 kHz-10 GHz (mV rms) | 1.40 (S) | 1.30 (J) |
| slope of the 1-pe pulse at the threshold (mV/ns) | 4.32 (S) | 4.13 (J) |
| comparator input noise at its trip point (uV rms) | 47.6 (S) | 43.1 (J) |
| wrong pulses in the train with seeded noise | 0 (S) | not recorded |
| loop step overshoot (%) | 7.3 (S) | not recorded |

### The model against the transistors

The model (model/sabit_channel.sv) takes its parameters from block runs at typ and is held to the
transistors (extracted core) at typ. Model figures: run M; transistor figures: the runs named in
doc/data/tot_curve.csv and doc/data/dark_hist.csv.

| figure | limit | model | transistors | error | state |
|---|---|---|---|---|---|
| model_delay: arrival delay of the 1-pe edge (ns) | error <= 10 % | 7.295 | 7.359 | -0.87 % | met; 2.01 % at worst (fast_cold) |
| dark_peak: first ToT peak of the dark-count run against the 1-pe ToT (ns) | error <= 10 % | 9.847 | 9.818 | +0.29 % | met; 2.85 % at worst (fast_cold) |
| ToT at 1 pe (ns) | | 9.833 | 9.818 | +0.15 % | |
| ToT at 3 pe (ns) | | 16.224 | 16.323 | -0.61 % | |
| ToT at 10 pe (ns) | | 21.270 | 20.828 | +2.12 % | |
| ToT at 20 pe (ns) | | 24.346 | 23.359 | +4.23 % | |
| dark-count run: 2,000 arrivals at 200 kcounts/s, 5 % crosstalk (1,889 / 107 / 4 events of 1 / 2 / 3 pe) | | 1,993 pulses | | | |

At every corner (run B, the model bench; model against transistors):

| corner | arrival delay, model / transistors (ns) | error | dark-count peak / 1-pe ToT (ns) | error |
|---|---|---|---|---|
| typ | 7.295 / 7.359 | 0.87 % | 9.847 / 9.818 | 0.29 % |
| slow_cold | 7.157 / 7.228 | 0.99 % | 11.660 / 11.625 | 0.30 % |
| slow_hot | 7.689 / 7.775 | 1.11 % | 11.173 / 10.984 | 1.72 % |
| fast_cold | 7.037 / 7.181 | 2.01 % | 8.862 / 8.617 | 2.85 % |

The model reads its parameters from block runs at the same corner: the transimpedance's poles and
zeros with the SiPM and bond wire, the output clip, the coupling and shaping, Mb's current against
its voltage, the noise at `cin` and its spectrum, the comparator's DC transfer, offset, input
capacitance and dynamics, and the buffer's delays (README.md, "The model").

## Power

6.30 mW at typ, 1.2 V, extracted (run C; schematic 6.31 mW, run S): the mean supply current from 3 to
4 us after a 1 us supply ramp, with no event. The analog supply takes 5.25 mA (schematic, run S); the
output buffer's supply draws 1.6 uA at rest, and its switching current per pulse was not run.

## Area

| part | area (um^2) | source |
|---|---|---|
| sabit_preamp, drawn | 8,648 | signoff's area figure of the layout |
| sabit_comp, drawn | 1,978 | signoff's area figure of the layout |
| **drawn core** | **10,626** | against a target of 8,000 |
| sabit_acc: Cc (46 x 46 um MIM), Cb, Mb and its replica, Rsh, their two current sources | ~2,300 | estimate: device area from build/netlist/sabit_acc.spice (2,216 MIM, 61 MOS gates, 38 rppd) |
| sabit_bias: cascoded mirrors and resistors | ~100 | estimate: device area from build/netlist/sabit_bias.spice |
| sabit_decap on avdd-avss: 4 + 8 MIM of 70 x 70 um, 9.6 ohm rppd | ~58,850 | estimate: device area from spice/sabit_top.spice |
| decoupling on dvdd-dvss: 2 MIM of 70 x 70 um | ~9,800 | estimate: device area from spice/sabit_top.spice |
| **channel with bias and decoupling** | **~81,700** | drawn core plus the estimates |

The estimates add the devices' own areas (MOS gate W x L, MIM plate, resistor body) and leave out
spacing and wiring, so the drawn blocks will be larger. The decoupling is 84% of the total.

![the drawn core: sabit_preamp (left), sabit_comp (right)](img/sabit_core_layout.png)

*The drawn core: sabit_preamp (left) and sabit_comp (right), from `make layout-png` (the GDS of
`make layout`).*

## What is not met

These rows stand in `signoff/pending` with their best figures.

- **Jitter at one photoelectron.** 315.5 ps rms at typ, 356.8 ps at slow_hot, 281.6 ps at
  slow_cold and 291.3 ps at fast_cold (extracted, run C), against 150 ps (stretch 100 ps). This is the
  best of three recorded attempts (current reuse, the parallel noise terms, shaping and current;
  doc/design-notes.md, "Jitter: three attempts"). The figure is an estimate: integrated `.noise`
  over the slope of a 1-pe transient at the threshold. The noise sheet in doc/design-notes.md
  (slow_hot, schematic, 360.9 ps) has 1.38 mV at `cin` against the 0.57 mV that 150 ps allows at that
  slope; Mf and MP2 give most of it and would need about 7x their current at this bandwidth.
- **Supply rejection.** With 5 mV of ripple on the board's avdd at 20, 50, 100, 200 and 400 MHz and no
  event, the channel gives 18 pulses at typ and 22 at slow_hot (17 fast_cold, 19 slow_cold;
  extracted, run C). From the board's avdd to the comparator's input the gain reaches 34 V/V at
  100 MHz (typ, schematic, run S): hold the board's analog rail below about 0.2 mV of ripple from 20
  to 400 MHz. A voltage between the chip's ground landing and the SiPM's return drives the SiPM's
  capacitance into `in`: 153 V/V at 105 MHz to the comparator's input (typ, schematic, run S), so
  land the SiPM's return beside the chip's avss bond wires. Three recorded attempts on chip missed
  (doc/design-notes.md, "Supply ripple: three attempts"); what would hold the row, a rail for the
  preamplifier held against avss from 1 to 400 MHz, needs far more MIM than the core or a regulator
  with a loop past 400 MHz.
- **Headroom, fast and hot at 1.08 V.** At ff, 1.08 V, 85 C the current source IB2 and M2 leave
  saturation (least Vds - vdsat -38.6 mV; `make crossings`, extracted), a case inside the operating
  ranges but outside CI's corners. The other rows run at the crossings are met (doc/design-notes.md,
  "Crossings").
- **Core area.** 10,626 um^2 against the 8,000 um^2 target (the input MIM of the current reuse, 3,600
  um^2, and the cascode came with the jitter attempts).
- **Comparator delay.** 2.7 ns at 5 mV of overdrive at slow_hot against a 2 ns budget (no row gates
  it; doc/design-notes.md, "Comparator at the working threshold"); it adds to the channel's arrival
  delay, 7.37 ns at typ.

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

![ToT against photoelectrons](img/sabit_tot_curve.png)

*Time over threshold from 1 to 20 photoelectrons at typ: the model (line), and the transistors
(extracted core) at 1, 3, 10 and 20 photoelectrons with the model's error beside each. Data:
doc/data/tot_curve.csv from `make tot-curve` (run M). The model is within -0.6 to +4.2 % of the
transistors at the four points.*

![dark-count histogram](img/sabit_dark_hist.png)

*ToT histogram of a dark-count run at 200 kcounts/s on the bench SiPM, with optical crosstalk, typ,
from the model with its noise on; the dashed line is the transistors' 1-pe ToT (extracted core).
Data: doc/data/dark_hist.csv from `make dark-count` (run M): 1,993 pulses, first peak 9.847 ns
against the transistors' 9.818 ns (+0.29 %).*

## Runs

- **C**: CI's `signoff run signoff/sabit.toml` on a clean clone, at typ, slow_cold, slow_hot and
  fast_cold; the preamplifier and comparator extracted (merged fingers, capacitance), the rest
  schematic; mismatch rows 30 fixed-seed samples at typ. Its figures are README.md's "Results".
- **S**: `signoff sim signoff/sabit.toml BENCH -j 1 --corner typ --schematic --samples 0`, one bench
  at a time, for zin, tia, pe1, loop, jitter, power, headroom, train, kick, settle and supply; offset
  the same without `--samples 0` (30 samples). Every block from its schematic.
- **P**: `make plots`: the tia, zin and pe1 benches at typ, each with and without `--schematic`
  (`--samples 0`, runs in build/plots/), then doc/plots.py. Its figures agree with runs S and C.
- **J**: `signoff sim signoff/sabit.toml jitter -j 1 --corner typ --samples 0`, extracted core: the
  noise, slope and comparator noise above (315.5 ps, as run C).
- **O**: the operating point at typ of the deck that run P wrote for pe1 (extracted core), by hand in
  ngspice with `op` in place of its control block: the pin voltages.
- **M**: the model (model/sabit_channel.sv, in Icarus) with its parameters from the model bench's block
  runs at typ: `make tot-curve` and `make dark-count` (0.5 ns histogram bins, seed 1).
- **B**: the model bench, `signoff sim signoff/sabit.toml model --corner C` at each corner, one at a
  time (the same bench runs in CI's `signoff run`).
