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
  typ; 54 fF gives 90 MHz at typ. The loop margin at fast_cold with 54 fF is not yet measured (the loop
  bench is not written).
