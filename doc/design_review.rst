SABIT design review table
=========================

Every finding of the reviews of SABIT: the review of the plan (DR), the second review of the plan (R2)
and the review of the first cut (R3). Each row gives the case, its severity, the fix (or the reason for
none) and the bench, run or test that covers it. A bench is a deck in ``benches/`` that
``signoff run signoff/sabit.toml`` runs at every corner of the lock (typ, slow_cold, slow_hot,
fast_cold). Where a row or part is still open it stands in ``signoff/pending`` under the key given
here, with its best figure. Figures quoted are from the schematic, made by ``signoff run
signoff/sabit.toml`` at the four corners (the run that ``bash .ci/run`` makes).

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
       contributors; open: ``sabit:spec:jitter``
   * - DR-2
     - Mf's current was set by the supply through Rf
     - high
     - Mf's current comes from MP2, mirrored off the bias through the local diode MP3; Rf (R5) sets
       the boost and the level of g1 only
     - ``benches/power.sp`` at typ (met); ``benches/zin.sp`` and ``benches/headroom.sp`` at
       slow_cold and fast_cold (the Mf devices hold their headroom there; zin open:
       ``sabit:spec:zin``)
   * - DR-3
     - the loop's second pole is the input pole, not "above 400 MHz"
     - high
     - explicit compensation capacitor C5 at the FVF node x; gm1(1+A) from the boost
     - ``benches/loop.sp`` at fast_cold; ``benches/zin.sp`` and ``benches/tia.sp`` at slow_hot;
       open: ``sabit:spec:zin``, ``sabit:spec:tia_bw``
   * - DR-4
     - the loop bench did not break both loops
     - medium
     - Tian double injection. The plan's single break at M1's source connection to ``in`` proved to
       leave the Mf loop closed through M1's drain and M2 (see the design notes), so the bench breaks
       at M1's gate with the FVF loop closed (every Mf route, and the supply loop through g1), at M2's
       gate with g1 held (FVF alone), and at M1's gate with x held (Mf alone); a step check beside it
     - ``benches/loop.sp`` with ``benches/loop.tcl``, its printed margins (pm_both_deg,
       pm_fvf_deg, pm_mf_deg; pm_deg the least)
   * - DR-5
     - the coupling network missed its own budget and the 10 mV row
     - high
     - Mb at ~4.7 uA near weak inversion (1/gm ~10 kOhm), Cc 3.2 pF; the tia bench takes -3 dB from
       the mid-band maximum
     - ``benches/pe1.sp`` at every corner (pe_peak met, least 15.9 mV at slow_hot);
       ``benches/tia.sp``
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
     - ``benches/train.sp`` at fast_cold; open there: ``sabit:spec:one_pulse`` (the supply loop of
       R3-1)
   * - DR-8
     - parallel and bias-line noise were left out
     - medium
     - rhigh-MIM filters on every bias line in sabit_preamp (R1-R4, C1-C4); IB1 and IB2 at low
       current and Vov ~0.2 V
     - ``benches/jitter.sp``'s printed contributors
   * - DR-9
     - large signals broke a linear model
     - high
     - the real-number model carries Mb as an exponential diode on its bias current (a large event turns
       it off and ``cin`` recovers at the source's slew), the preamplifier's output clip fitted to a DC
       run, and the comparator's nonlinear input capacitance
     - the model's ToT curve against the transistors at 1, 3, 10 and 20 pe (``make tot-curve``,
       ``doc/data/tot_curve.csv``: +0.15, -0.61, +2.12 and +4.23 %); rows ``model_delay`` and
       ``dark_peak`` (bench ``model``) at every corner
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
     - sabit_acc carries a replica of Mb and its source (XMr1, XMr2, XMbr), brought out on
       sabit_top's pin ``base``; every bench sets ``vth`` from ``base``, never from ``cin``; a threshold
       source that follows ``base`` follows the baseline's temperature drift
     - project row ``base_track``: ``benches/pe1.sp`` prints \|V(cin) - V(base)\| at rest at every
       corner (-20, 27 and 85 C)
   * - R2-2
     - M2's current is a small difference of two mirrors, and no mismatch run covers it
     - medium
     - project rows over a 30-sample fixed-seed mismatch run of the whole channel, with sabit_bias and
       sabit_preamp: ``tia_bw_mismatch``, ``loop_pm_mismatch``, ``headroom_mismatch``
     - those rows, met on the extracted core: tia_bw 127.4 MHz, loop_pm 60.3 deg, headroom 66.0 mV
       least of 30 (``signoff run``)
   * - R2-3
     - the stated bias currents give twice the parallel noise that the jitter budget allows
     - high
     - attempt 2: with the boost restored (cascode, current reuse), IB1 and IB2 went back to 150 and
       120 uA; degeneration was weighed and left out (a third of the noise power for the headroom it
       has); IB1 0.44 mV and IB2 0.29 mV at ``cin`` at slow_hot
     - ``benches/jitter.sp``'s contributors and the noise sheet in doc/design-notes.md; open:
       ``sabit:spec:jitter``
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
     - ``sabit_decap`` in sabit_top: rppd 9.6 ohm in series with 58.8 pF of MIM across avdd-avss
       (twice the decoupling)
     - rows ``settle`` and ``supply_loop`` (``benches/settle.sp``), ``one_pulse`` and ``tot_rises``
       (``benches/train.sp``), ``loop_pm``, at every corner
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
     - ``benches/jitter.sp``; open: ``sabit:spec:jitter``, best figure in ``signoff/pending``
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
     - project row ``supply_rejection`` (``benches/supply.sp``); open with its best figure, in
       ``signoff/pending``
   * - R3-8
     - a settle row on ring amplitude passes an oscillator
     - medium
     - row ``settle``: the envelope on avdd-avss after a 20-pe event decays with tau <= 40 ns, a ring
       below the simulator's floor printed as decayed; row ``supply_loop``: the loop gain from an AC
       power balance, <= 0.5
     - ``benches/settle.sp`` with ``meas/settle.tcl`` (``tests/settle.test``) at every corner
