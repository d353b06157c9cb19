# SABIT: SiPM timing front end (IHP SG13G2, 1.2 V)

SABIT is a single-channel SiPM timing front end for the detector ASIC of a time-of-flight CT scanner.
It turns one avalanche of a 45.9 pF SiPM into a logic edge for a TDC, with a target of under 150 ps
rms jitter at one photoelectron, from 1.08 to 1.32 V and -20 to 85 C. Leaf cells are xschem
schematics on the kit's devices; the levels above them are SPICE; benches are plain ngspice decks;
measurements are Tcl, tested with tcltest.

```
 SiPM 45.9 pF || i(t) --[1.5 nH, 0.15 ohm]-- in                                      sabit_top
   sabit_preamp --out--> sabit_acc --cin--> sabit_comp --> sg13g2_buf_2 --> out (TDC input)
   FVF M1 M2 IB1, IB2    Cc (MIM), Mb        PMOS pair,      on dvdd/dvss
   Mf + PMOS source, Rf  diode + replica     active load,   <-- vth (threshold, 1 kOhm)
   M3 = 15 x M2, RL      (base pin)          2nd stage
 iref 10 uA -> sabit_bias (cascoded mirrors) -> vbp vbpc vbn vbnc
```

The preamplifier is a flipped voltage follower whose input device M1 is boosted by the Mf-Rf path,
after LUCAS ("LUCAS: A CMOS-Based Fast Readout ASIC for Silicon Photomultipliers - Measurement and
Performance Evaluation", Sec. II, eq. 1): Rin = 1/(gm1 gm2 RB1 (1 + gmf Rf)).

## State

The channel is a first cut. The preamplifier (`xschem/sabit_preamp.sch`) is drawn as a schematic;
the bias, coupling and comparator leaves, the benches and the sign-off rows on them are being added.
Every row not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Results

| figure | value | corner | source | run |
|---|---|---|---|---|
| (none signed off yet) | | | | |

Figures measured on scratch runs while sizing are in `signoff/pending` with their corner; none is
signed off.

## Tools this project needs

`signoff` (the project's sign-off; on PATH), ngspice 45, xschem, tclsh with tcltest, make, and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

Set up and run the main job (the whole channel's train of 1, 2, 3 photoelectron events at typical):

    make netlists && make train

Pass the tests (builds, runs the sign-off on every configuration, the tcltest suite, prints the pending list):

    bash .ci/run

Other targets: `make check` (signoff run on every configuration), `make test` (tcltest suite alone).
