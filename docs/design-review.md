# SABIT design review table

Each fault found in the review of the plan (DR-1 to DR-10) and each case of the second review (R2-1 to
R2-4), with the bench, run or test that shows it handled, or the pending row that holds it open.
"Bench" means a deck in benches/ run by `signoff run signoff/sabit.toml` at every corner of the lock.

| id | fault | handled by | shown by | state |
|---|---|---|---|---|
| DR-1 | jitter budget used a slope twice too high | jitter estimated as integrated .noise over the transient slope at threshold, at cin | benches/jitter.sp with meas/jitter.tcl, every corner | open: sabit:spec:jitter in signoff/pending |
| DR-2 | Mf's current set by the supply through Rf | Mf's current from MP2, mirrored off the bias (local diode MP3); Rf beside it sets the boost only | benches/power.sp at typ; benches/zin.sp and benches/headroom.sp at slow_cold and fast_cold | open until those rows run on the whole channel |
| DR-3 | the loop's second pole is the input pole | explicit compensation capacitor C5 at the FVF node x; gm1(1+A) from the boost | benches/zin.sp, benches/tia.sp at slow_hot; loop bench at fast_cold | open: the loop bench is not built (sabit:spec:loop_pm) |
| DR-4 | the loop bench did not break both loops | Tian double injection at M1's source connection to `in`, each loop alone | loop bench | not built yet (sabit:spec:loop_pm) |
| DR-5 | the coupling network missed its budget | Mb at ~3 uA in weak inversion, Cc ~4 pF; tia's -3 dB from the mid-band maximum | benches/pe1.sp at fast_cold, benches/tia.sp at every corner | open until sabit_acc is in the configuration |
| DR-6 | the jitter node was the comparator's railed first stage | sigma_v and slope both at cin; the comparator's input noise added at its DC-swept trip point | benches/jitter.sp (second comparator at its trip point); pe1 and train at slow_hot | open: sabit:spec:jitter |
| DR-7 | ground bounce through Ct | buffer on dvdd/dvss, MIM decoupling on both pairs (spice/sabit_top.spice), two avss wires (benches/parts.inc), constant-current second stage | benches/train.sp at fast_cold | open until the train runs |
| DR-8 | parallel and bias-line noise left out | rhigh-MIM filters on every bias line in sabit_preamp (R1-R4, C1-C4); IB1 and IB2 at Vov ~0.2 V | benches/jitter.sp's noise contributors | open: sabit:spec:jitter |
| DR-9 | large signals broke a linear model | belongs to the real-number model | model's 20-pe record | pending: `model` in signoff/pending |
| DR-10 | the headroom row missed devices | headroom row covers M1, M2, Mf, IB1, IB2, the Mf source and the comparator's pair and tail | benches/headroom.sp at slow_cold | open until sabit_comp is in the configuration |

## Second review of the plan (R2)

| id | case | state |
|---|---|---|
| R2-1 | a threshold set at one temperature fails a few degrees away: `cin` is internal, so a user cannot track the baseline | fixed in the design: sabit_acc carries a replica of Mb and its source, brought out on sabit_top's pin `base`; train and jitter set vth = V(base) - peak/2, never from cin. Shown by: benches/train.sp at every corner (each corner at its own temperature). A bench that sets vth at one temperature and runs at another is not built yet (`threshold_drift` in signoff/pending) |
| R2-2 | M2's current is a small difference of two mirrors, and no mismatch run covers it | still open: project rows running tia, loop and headroom over a fixed-seed mismatch run are not built yet (`mismatch_rows` in signoff/pending) |
| R2-3 | the stated bias currents give twice the parallel noise the jitter budget allows | held for the plan: with IB1 = 150 uA at Vov 0.2 V, 4kT(2/3)gm gives ~4 pA/rtHz from IB1 alone. Still open: the budget is to be rebuilt from the summed gm, with IB1 degenerated, as part of the jitter attempts (sabit:spec:jitter) |
| R2-4 | capacitance-only extraction leaves out resistance that matters to jitter and zin | not built yet: the layout is later work; its description in signoff/pending (`layout`) carries the rule that the input, Mf gate and Mf source resistances are computed from drawn squares and vias and put in series in the extracted benches |
