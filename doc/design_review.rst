SABIT design review table
=========================

Every finding of the reviews of SABIT: the review of the plan (DR), the second review of the plan (R2),
the review of the first cut (R3) and the review of the drawn core (R4), and one finding after the
drawn channel (A). Each row gives the case, its
severity, the fix (or the reason for none) and the bench, run or test that covers it. A bench is a deck
in ``benches/`` that ``signoff run signoff/sabit.toml`` runs at every corner of the lock (typ, slow_cold,
slow_hot, fast_cold). Where a row or part is still open it stands in ``signoff/pending`` under the key
given here, with its best figure. Figures quoted are from run C unless another run is named: CI's
``signoff run signoff/sabit.toml`` on a clean clone (``bash .ci/run``), with every leaf extracted
from its layout; the datasheet's "Runs" lists the others.

Severity: *high* breaks a binding row or the channel's function; *medium* hides a failure from a bench
or costs margin; *low* is style or bookkeeping.

Review of the plan (DR)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix
     - covered by
   * - DR-1
     - the jitter budget used a slope twice too high
     - high
     - jitter estimated as integrated ``.noise`` over the transient slope at the threshold crossing of
       ``cin``; budget rebuilt on the filtered slope; three recorded attempts
     - ``benches/jitter.sp`` with ``meas/jitter.tcl`` at every corner, printing its five largest
       contributors; open, out of reach (R4-1): ``sabit:spec:jitter``
   * - DR-2
     - Mf's current was set by the supply through Rf
     - high
     - Mf's current comes from MP2, mirrored off the bias through the local diode MP3; Rf (R5) sets
       the boost and the level of g1 only
     - ``benches/power.sp`` at typ (row ``power``, met); ``benches/zin.sp`` and
       ``benches/headroom.sp`` at every corner (rows ``zin`` and ``headroom``, met)
   * - DR-3
     - the loop's second pole is the input pole, not "above 400 MHz"
     - high
     - the FVF node x made the dominant pole by its own capacitance (the first cut's C5 was dropped:
       the FVF loop alone keeps 85-100 degrees without it); gm1(1+A) from the boost
     - ``benches/loop.sp`` (row ``loop_pm``), ``benches/zin.sp`` and ``benches/tia.sp`` (rows ``zin``
       and ``tia_bw``) at every corner, met: least 57.1 deg, largest 21.9 ohm, least 136.4 MHz
   * - DR-4
     - the loop bench did not break both loops
     - medium
     - Tian double injection. The plan's single break at M1's source connection to ``in`` proved to
       leave the Mf loop closed through M1's drain and M2 (see the design notes), so the bench breaks
       at M1's gate with the FVF loop closed (every Mf route, and the supply loop through g1), at M2's
       gate with g1 held (FVF alone), and at M1's gate with x held (Mf alone); a step check beside it
       (``benches/loop_step.sp``, on the unbroken channel)
     - ``benches/loop.sp`` with ``benches/loop.tcl``, its printed margins (pm_both_deg,
       pm_fvf_deg, pm_mf_deg; pm_deg the least); row ``loop_ring`` (the step's ring 170-190 ns after
       it, at most 0.62 % of the step, run C)
   * - DR-5
     - the coupling network missed its own budget and the 10 mV row
     - high
     - Cc 3.2 pF; the diode Mb gave way to the baseline restorer (R4-2), whose small-signal high-pass
       sits at 3-5 MHz and whose devices load pb less than the diode did; the tia bench takes -3 dB from
       the mid-band maximum
     - ``benches/pe1.sp`` at every corner (row ``pe_peak``, least 15.6 mV); ``benches/tia.sp``;
       the coupling drawn and signed off alone (``signoff/sabit_acc.toml``, row ``base_match``)
   * - DR-6
     - the jitter node was the comparator's railed first stage
     - high
     - sigma_v and slope both at ``cin``; the comparator's input noise added at its DC-swept trip
       point
     - ``benches/jitter.sp`` (second comparator at its trip point); ``benches/train.sp`` at slow_hot
       (the 1-pe events fire)
   * - DR-7
     - ground bounce reached the input through Ct
     - high
     - buffer on dvdd/dvss; MIM decoupling on both pairs (``spice/sabit_top.spice``); two avss wires
       (``benches/parts.inc``); the comparator's second stage steers a constant tail current
     - ``benches/train.sp`` at every corner (rows ``one_pulse`` and ``tot_rises``, met since the
       damper of R3-1); the sabit_decap leaf (R4-4)
   * - DR-8
     - parallel and bias-line noise were left out
     - medium
     - rhigh-MIM filters on every bias line in sabit_preamp (R1-R4, C1-C4); IB1 and IB2 at low
       current and Vov ~0.2 V
     - ``benches/jitter.sp``'s printed contributors
   * - DR-9
     - large signals broke a linear model
     - high
     - the real-number model carries the restorer's pull-down as an exponential in pb against its
       small pull-up (a large event turns it off and ``cin`` recovers at the pull-up's slew), fitted on
       pb itself; the preamplifier's output clip fitted to a DC run; the comparator's nonlinear input
       capacitance
     - the model's ToT curve against the transistors at 1, 3, 10 and 20 pe (``make tot-curve``,
       ``doc/data/tot_curve.csv``: the model -9.7 % at 1 pe, -4.1 and -7.3 % at 3 and 10 pe and -10.4 %
       at 20 pe, a miss listed in ``signoff/pending``, run M); rows ``model_delay`` and ``dark_peak``
       (bench ``model``) at every corner, 6.5-8.0 % and 5.3-9.3 % (run C)
   * - DR-10
     - the headroom row missed the devices that run out first
     - high
     - the headroom row covers M1, M2, Mf, its cascode MC, IB1, IB2, the Mf source MP2 and the
       comparator's pair and tail, at the operating threshold (half a photoelectron below the
       baseline); the comparator is a symmetrical OTA on diode loads, its pair in weak inversion
     - ``benches/headroom.sp`` (shadow devices, so it reads the extracted core) at every corner, row
       ``headroom``

Second review of the plan (R2)
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix
     - covered by
   * - R2-1
     - a threshold set at one temperature fails a few degrees away; ``cin`` is internal
     - high
     - sabit_acc brings its rest level out on sabit_top's pin ``base``: first a replica of Mb and its
       source, now the reference diode (XMr1, XMr2, XMbr) that the restorer holds ``cin`` to (R4-2);
       every bench sets ``vth`` from ``base``, never from ``cin``; a threshold source that follows
       ``base`` follows the baseline's temperature drift; the channel's own threshold DAC
       ``sabit_thr`` works below a second replica ``rep`` on its own current, so ``base`` stays unloaded
     - project row ``base_track``: ``benches/pe1.sp`` prints \|V(cin) - V(base)\| at rest at every
       corner (-20, 27 and 85 C); rows ``thr_rep`` (\|V(rep) - V(base)\| over the 64 codes, bench
       ``thr``), ``one_pulse_dac`` and ``tot_rises_dac`` (the train on the DAC's threshold) at every
       corner, and ``trim_residual`` (bench ``trim``, 30 mismatch samples at typ)
   * - R2-2
     - M2's current is a small difference of two mirrors, and no mismatch run covers it
     - medium
     - project rows over a 30-sample fixed-seed mismatch run of the whole channel, with sabit_bias and
       sabit_preamp: ``tia_bw_mismatch``, ``loop_pm_mismatch``, ``headroom_mismatch``
     - those rows, met with every leaf extracted: tia_bw 137.8 MHz, loop_pm 51.6 deg, headroom
       50.8 mV least of 30; the bias drawn and signed off alone (``signoff/sabit_bias.toml``, row
       ``bias_out``: a PMOS and an NMOS output unit with their cascodes within 3.45 % of iref at every
       corner, slow_hot worst)
   * - R2-3
     - the stated bias currents give twice the parallel noise that the jitter budget allows
     - high
     - attempt 2: with the boost restored (cascode, current reuse), IB1 and IB2 went back to 150 and
       120 uA; degeneration was weighed and left out (a third of the noise power for the headroom it
       has); IB1 0.44 mV and IB2 0.29 mV at ``cin`` at slow_hot
     - ``benches/jitter.sp``'s contributors and the noise sheet in doc/design-notes.md; open, out of
       reach (R4-1): ``sabit:spec:jitter``
   * - R2-4
     - capacitance-only extraction leaves out resistance that matters to jitter and zin
     - medium
     - computed from the drawn squares and vias (layout/sabit_preamp.tcl): input path 0.63-1.04 ohm,
       g1 2.0-2.7 ohm, Mf's source line 0.17-0.20 ohm; the input path's 1.04 ohm is in series at
       ``in`` in benches/top.inc (zin, tia, loop, jitter and every channel bench); g1 and Mf's source
       are left out by estimate (a 60 GHz pole, 1.4% of gmf)
     - doc/design-notes.md, "The drawn core"; ``benches/top.inc``

Review of the first cut (R3)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix
     - covered by
   * - R3-1
     - supply-loop oscillation at the cold corners (avdd-avss tank, Mf's source on avss)
     - high
     - ``sabit_decap`` (an xschem leaf since R4-4): rppd 9.6 ohm in series with 58.8 pF of MIM across
       avdd-avss (twice the decoupling)
     - rows ``settle`` and ``supply_loop`` (``benches/settle.sp``), ``one_pulse`` and ``tot_rises``
       (``benches/train.sp``), ``loop_pm``, at every corner; the decoupling drawn and signed off alone
       (``signoff/sabit_decap.toml``, row ``decap_ring`` within 4 ns, and the damper-short layout
       fault caught by lvs)
   * - R3-2
     - input resistance set by an FVF factor near 1
     - high
     - the boost restored: MP2's gate held by CR on ``in`` (current reuse) instead of an RC filter that
       let its Cgd take 2.7 mS off g1, and a cascode MC on Mf's drain; A = 18.5 at slow_hot
     - ``benches/zin.sp`` (prints zin_1mhz_ohm, gm1, gds1, gm2 and the boost A), row ``zin``
   * - R3-3
     - jitter 2.5x over
     - high
     - three cumulative attempts (current reuse, parallel terms, shaping with Rsh and the last
       0.65 mW into Mf), each in doc/design-notes.md with its figures and the noise sheet
     - ``benches/jitter.sp``; open, out of reach (R4-1): ``sabit:spec:jitter``, best figure in
       ``signoff/pending``
   * - R3-4
     - the jitter bench printed no figure
     - medium
     - the trip level and every value carried across analyses are computed first and carried in
       ``set`` variables (a vector dies with its plot)
     - ``benches/jitter.sp`` printing sigma_ps at every corner
   * - R3-5
     - threshold kickback: the differential kick (cin - vth)
     - medium
     - the pair's drains on NMOS diode loads (symmetrical OTA), so they hardly move when it switches
     - project row ``kick`` (``benches/kick.sp``: the same 1-pe event with and without switching) at
       every corner
   * - R3-6
     - style and place: usage blocks at the top of sources; the review table's place
     - low
     - sources begin with their title; usage in the README; this table in ``doc/design_review.rst``
     - this file; ``meas/*.tcl``
   * - R3-7
     - supply ripple of a few millivolts fires the channel
     - high
     - not reached after three recorded attempts (current reuse off; the tank's current cut; MP2 on a
       local rail with the SiPM returned on avss): 42-132 mV of ripple at ``cin`` against 220 mV kept;
       what holds it (MP2, Rf and RL on a rail held against avss, the SiPM returned on avss: 1.1 mV,
       no pulse, with an ideal rail) needs far more MIM than the core or a regulator past 400 MHz
       (doc/design-notes.md, "Supply ripple: three attempts"); the ripple is stated in
       ``benches/supply.sp`` (5 mV, 20-400 MHz)
     - project rows ``supply_rejection`` and ``supply_rejection_high`` (``benches/supply.sp``, R4-5);
       open with their best figures, in ``signoff/pending``
   * - R3-8
     - a settle row on ring amplitude passes an oscillator
     - medium
     - row ``settle``: the envelope on avdd-avss after a 20-pe event decays with tau <= 40 ns, a ring
       below the simulator's floor printed as decayed; row ``supply_loop``: the loop gain from an AC
       power balance, <= 0.5
     - ``benches/settle.sp`` with ``meas/settle.tcl`` (``tests/settle.test``) at every corner

Review of the drawn core (R4)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix
     - covered by
   * - R4-1
     - jitter sits at a floor that the power budget sets near 150 ps
     - high
     - the row stands out of reach with its three recorded attempts (the lock's ``out_of_reach``);
       ``benches/jitter_floor.sp``, a plain deck outside the IP (the SiPM and bond wire, Rin, noise
       resistors for e_n and i_n, four ideal real poles placed by a grid), computes the floor; the jitter
       bench prints the design's input-referred e_n and i_n; the datasheet's timing curve gives jitter
       against 1 to 20 photoelectrons with the floors beside it
     - ``make jitter-floor`` (run F): 140.1 ps for the ideal 6.5 mW front end and 343.7 ps with the
       design's own noise at slow_hot (``doc/data/jitter_floor.csv``); ``make timing-curve`` (run T,
       ``doc/data/timing_curve.csv``, ``doc/img/sabit_timing.png``); open: ``sabit:spec:jitter``, out
       of reach, best figure in ``signoff/pending``
   * - R4-2
     - a large event blinds the channel for the next photoelectron
     - high
     - a baseline restorer in place of the diode Mb (sabit_acc): a 0.3 uA pull-up against a pull-down
       whose gate is driven from pb - base by a PMOS pair on a cascoded mirror with a gain of ~18; a pulse
       cuts the pull-down off, so only the pull-up recharges Cc while it lasts; ``base`` (the reference
       diode) is the level the loop holds; the preamplifier's vbp filter capacitor C1 doubled so that a
       large event leaves a shorter tail on ``pout`` (doc/design-notes.md, "Recovery after large events")
     - project rows ``recovery``, ``recovery_clipped``, ``recovery_tot``, ``recovery_tot_clipped``
       (``benches/recovery.sp`` with ``meas/recovery.tcl``, ``tests/recovery.test``) at every corner:
       a 1-pe event gives its own pulse from 30, 35, 30 and 30 ns after 20 pe and from 50, 50, 50
       and 70 ns after a clipped 200 pe (typ, slow_cold, slow_hot, fast_cold); its ToT 200 ns after
       them within 0.56 % and 3.41 % of the lone 1-pe ToT (run C); ``base_track``, ``pe_peak``,
       ``tia_bw``, ``loop_pm``, ``kick``, ``settle``, ``power`` held (run C); the datasheet's recovery
       plot and its reading (run P): the baseline 2.8 mV above rest 50 ns after 20 pe, the 1-pe pulse
       there up to 50 % short and 0.8-1.4 ns late
   * - R4-3
     - the input branch leaves saturation fast and hot at 1.08 V
     - high
     - IB2 and the Mf-source feed on a local diode at half the bias unit's density (MN5, fed by MP5),
       IB1 140 uA and IB2 110 uA, M2 at 2.5u/0.25u and M3 at 20u/0.25u (N = 8), drawn
     - ``make crossings`` (run X, ``crossings/sabit_crossings.toml``): SIGNOFF PASS, 7 of 7 rows at the
       six crossings, headroom least 13.9 mV fast and hot at 1.08 V (MC) and 9.4 mV at 1.32 V with
       fast passives (the comparator's pair), zin 23.96 ohm at ss_bcs
       (doc/design-notes.md, "Crossings"); row ``headroom`` at the lock's corners (run C)
   * - R4-4
     - kit devices stood in a SPICE level
     - medium
     - ``xschem/sabit_decap.sch``, a leaf (avdd avss dvdd dvss): the avdd-avss decoupling with its
       damper and the dvdd-dvss decoupling; the levels instantiate only
     - ``spice/`` holds no device line; rows ``settle`` and ``supply_loop`` unchanged at typ
       (doc/design-notes.md, "The decoupling leaf and the supply bench's time high")
   * - R4-5
     - a latched output read as one pulse
     - medium
     - the supply bench also prints the share of each run, from the ripple's start, that ``out`` is high
       (``ripple_high_frac``, ``meas/ripple.tcl``, ``tests/ripple.test``); a second row fails on it; the
       datasheet's supply budget (|H| from the board's avdd to cin - vth, 1 MHz-1 GHz, and the ripple
       that reaches half a photoelectron)
     - rows ``supply_rejection`` and ``supply_rejection_high``: 23-41 pulses under 5 mV of ripple
       and out high for 0.60-0.67 of the window (run C); open, in
       ``signoff/pending``; ``make supply-curve`` (run U, ``doc/data/supply_transfer.csv``,
       ``doc/img/sabit_supply.png``)
   * - R4-6
     - power had 3 % left
     - medium
     - the restorer draws ~21 uA (its 19 uA tail, its cascode bias and pull-up) where the diode's
       source drew 4.7 uA; the preamplifier's output branch 0.24 mA (N = 8) where it drew 0.45 mA
     - row ``power``: 6.07 mW at typ, read at rest 12-13 us after the supply ramp (run C; the threshold
       DAC adds about 10 uW)
   * - R4-7
     - two document folders and a stale review table
     - low
     - one ``doc/`` folder (the design notes moved there); this table current, each row naming the run
       that shows it
     - this file; ``doc/design-notes.md``

After the drawn channel (A)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix
     - covered by
   * - A-1
     - ng-merged fingers hid \|Zin\| over 25 ohm
     - high
     - Magic's fingers folded with m; N = 8 on 2.0 kOhm, IB1 140 uA
     - row ``zin`` (21.87 ohm, slow_hot, run C); ``make crossings`` (23.96 ohm, ss_bcs, run X)
