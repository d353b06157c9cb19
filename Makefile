# SABIT: build the leaf netlists from the xschem schematics, run the sign-off and the tests.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/sabit_*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all netlists check train test clean
all: netlists

netlists: $(NETLISTS)

# xschem writes each leaf as a .subckt in the port order of its symbol
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the whole sign-off, every configuration in signoff/
check: netlists layout extracted
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

# the main job: the whole channel fed 1,2,3,1,2,3 photoelectrons at the typical corner
train: netlists layout extracted
	signoff sim signoff/sabit.toml train --corner typ

# the measurement scripts' tests (tcltest)
test:
	tclsh tests/all.tcl

clean:
	rm -rf build

# the drawn core: Magic runs each layout script in batch on the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := sabit_preamp sabit_comp sabit_acc sabit_bias sabit_decap
.PHONY: layout
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

# the layout picture of the datasheet and README, every drawn leaf, the decoupling last (generated:
# doc/img/sabit_layout.png)
.PHONY: layout-png
layout-png: $(patsubst %,build/layout/%.gds,$(filter-out sabit_decap,$(DRAWN)) sabit_decap)
	@mkdir -p doc/img
	$${PYTHON_EXE:-python3} layout/png.py doc/img/sabit_layout.png $^

# the drawn core's extraction for the channel benches: Magic's netlist (signoff extract) with its identical
# fingers folded into one device of m copies each, which simulates as Magic's netlist does (generated:
# build/extracted/CELL.folded.spice)
.PHONY: extracted
extracted: build/extracted/sabit_preamp.folded.spice

build/extracted/%.folded.spice: build/layout/%.gds build/netlist/%.spice layout/fold_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/fold_fingers.tcl build/extracted/$*.spice $@

# outside CI: each block's shortest bench at the crossings of the specification's ranges
# (crossings/sabit_crossings.toml); the results are recorded in doc/design-notes.md
.PHONY: crossings
crossings: netlists layout extracted
	signoff run crossings/sabit_crossings.toml

# the datasheet's plots (doc/img/*.png, drawn by doc/plots.py): tia, zin and pe1 at typ on the
# schematic and on the extracted core, one run at a time (runs in build/plots/BENCH.sch|ext), the recovery
# and the threshold DAC's transfer (thr) at typ, extracted; then the ToT curve, the dark-count histogram,
# the supply budget and the timing curve with its floors from the records
# doc/data/tot_curve.csv, dark_hist.csv, supply_transfer.csv, timing_curve.csv and jitter_floor.csv;
# matplotlib goes into a venv of its own (build/venv) if it is missing
PLOT_PY := build/venv/bin/python3
.PHONY: plots
plots: netlists layout extracted build/venv/matplotlib.ok
	@for b in tia zin pe1; do \
	  signoff sim signoff/sabit.toml $$b -j 1 --corner typ --samples 0 --schematic --out build/plots/$$b.sch || exit 1; \
	  signoff sim signoff/sabit.toml $$b -j 1 --corner typ --samples 0 --out build/plots/$$b.ext || exit 1; \
	done
	signoff sim signoff/sabit.toml recovery -j 1 --corner typ --samples 0 --out build/plots/recovery.ext
	signoff sim signoff/sabit.toml thr -j 1 --corner typ --samples 0 --out build/plots/thr.ext
	$(PLOT_PY) doc/plots.py build/plots doc/img doc/data/tot_curve.csv doc/data/dark_hist.csv \
	  doc/data/supply_transfer.csv doc/data/timing_curve.csv doc/data/jitter_floor.csv

build/venv/matplotlib.ok:
	test -x $(PLOT_PY) || python3 -m venv build/venv
	$(PLOT_PY) -c 'import matplotlib' 2>/dev/null || build/venv/bin/pip install matplotlib
	$(PLOT_PY) -c 'import matplotlib' && touch $@

# records (outside CI; written to doc/data and committed): the model at typ, its parameters from the
# model bench's block runs (run in build/records/model), against one-event transistor runs of
# benches/tot_pe.sp (extracted core). tot-curve: ToT from 1 to 20 photoelectrons, transistors at 1, 3,
# 10 and 20 (doc/data/tot_curve.csv); dark-count: 2,000 dark counts at 200 kcounts/s with crosstalk, its
# ToT histogram and first peak against the transistors' 1-pe ToT (doc/data/dark_hist.csv)
RECORD_PARAMS := build/records/model/spec/model/typ/model_params.txt
.PHONY: tot-curve dark-count
tot-curve: netlists layout extracted
	signoff sim signoff/sabit.toml model --corner typ --out build/records/model
	signoff sim signoff/sabit.toml tot_pe -j 2 --corner typ --at npe=1,3,10,20 --out build/records/tot_pe
	tclsh records/tot_curve.tcl $(RECORD_PARAMS) build/records/tot_pe/spec/tot_pe doc/data/tot_curve.csv

dark-count: netlists layout extracted
	signoff sim signoff/sabit.toml model --corner typ --out build/records/model
	signoff sim signoff/sabit.toml tot_pe -j 2 --corner typ --at npe=1 --out build/records/tot_pe1
	tclsh records/dark_count.tcl $(RECORD_PARAMS) build/records/tot_pe1/spec/tot_pe doc/data/dark_hist.csv

# the board designer's supply budget (outside CI; written to doc/data and committed): the supply bench at
# typ and slow_hot (extracted core, runs in build/records/supply), its AC transfer from the board's avdd to
# cin - vth from 1 MHz to 1 GHz and the ripple amplitude that reaches half a photoelectron there
# (records/supply_transfer.tcl -> doc/data/supply_transfer.csv). The bench's rows are not met, so
# signoff's exit status is not read here: the generator stops on a missing, garbled or stale AC run
# or an ngspice error in its log.
SUPPLY_RUNS := build/records/supply/spec/supply
.PHONY: supply-curve
supply-curve: netlists layout extracted
	-signoff sim signoff/sabit.toml supply -j 2 --corner typ,slow_hot --out build/records/supply
	tclsh records/supply_transfer.tcl doc/data/supply_transfer.csv typ $(SUPPLY_RUNS)/typ/supply_ac.txt \
	  slow_hot $(SUPPLY_RUNS)/slow_hot/supply_ac.txt
# the jitter floor (outside CI; design review R4-1; doc/data/jitter_floor.csv): the jitter bench at slow_hot
# (extracted core) gives the design's input noise, en_nv_rthz and in_pa_rthz; then benches/jitter_floor.sp,
# ngspice alone on ideal elements, prints the floor of (a) the ideal 6.5 mW front end and (b) that noise.
# signoff sim exits 1 while the jitter row is missed (it stands out of reach): its run must then have
# left its post script's output, and records/jitter_floor.tcl fails on a run that did not complete.
# About 2 minutes.
JITTER_RUN := build/records/jitter_floor/spec/jitter/slow_hot
.PHONY: jitter-floor timing-curve
jitter-floor: netlists layout extracted
	rm -rf build/records/jitter_floor
	signoff sim signoff/sabit.toml jitter --corner slow_hot -j 1 --out build/records/jitter_floor \
	  || test -s $(JITTER_RUN)/post.log
	tclsh records/jitter_floor.tcl $(JITTER_RUN) doc/data/jitter_floor.csv

# the timing curve (outside CI; doc/data/timing_curve.csv): rms jitter at 1, 2, 3, 5, 10 and 20
# photoelectrons, threshold at half a photoelectron, typ and slow_hot, extracted core (bench timing).
# About 10 minutes.
TIMING_AT := npe=1,2,3,5,10,20
timing-curve: netlists layout extracted
	rm -rf build/records/timing_typ build/records/timing_slow_hot
	signoff sim signoff/sabit.toml timing -j 2 --corner typ --at $(TIMING_AT) --out build/records/timing_typ
	signoff sim signoff/sabit.toml timing -j 2 --corner slow_hot --at $(TIMING_AT) --out build/records/timing_slow_hot
	tclsh records/timing_curve.tcl doc/data/timing_curve.csv build/records/timing_typ/spec/timing build/records/timing_slow_hot/spec/timing
