# Emetrim build: schematics to netlists, benches through signoff, model tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/emetrim.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := rf_switch limiter mixer lpf

.PHONY: all setup netlists layout layout-png demo test check swap-check crossings mismatch mismatch-quick production curves sweep-level sweep-temperature clean

all: netlists

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem exits non-zero on an unconnected pin but still writes the netlist,
# so the half-written file is removed to make the next run try again.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< || { rm -f $@; exit 1; }
	@test -s $@

# The drawn core and the schematic it is checked against. Magic writes no EXTBlock over rppd, so a KLayout
# step adds it. The schematic drops the estimated wire loads, which the drawing replaces.
layout: build/gds/det_core.gds build/lvs/det_core.spice

build/gds/det_core.gds: layout/det_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f build/gds/det_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/det_core.tcl < /dev/null > build/gds/det_core.log 2>&1
	@if grep -E "^Error|can't read|invalid command|wrong # args" build/gds/det_core.log; then exit 1; fi
	@test -s build/gds/det_core_magic.gds
	python3 layout/extblock.py build/gds/det_core_magic.gds $@

# The picture in the datasheet, redrawn by hand after a layout change
layout-png: build/gds/det_core.gds
	python3 layout/render.py $< doc/det_core_layout.png

build/lvs/det_core.spice: spice/det_core.spice $(patsubst %,build/xschem/%.spice,$(CORE_CELLS))
	@mkdir -p $(@D)
	{ cat spice/det_core.spice; for cell in $(CORE_CELLS); do \
	    sed -e '/cparasitic/d' -e '/^\.end$$/d' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/$$cell.spice; \
	done; } > $@

demo: setup netlists layout
	signoff sim $(CONFIG) chain --corner tt

test: setup netlists
	python3 -m pytest -q tests

# Every configuration in signoff/, whole and side by side, each log printed when all are done; only
# SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: test layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/check
	@status=0; pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; exit $$status

# A copy with TAP and TEST swapped at the core must fail chain_gain. Too long for CI, so it is
# run by hand and its result kept in doc/design_review.rst.
swap-check: netlists
	rm -rf build/swap && mkdir -p build/swap
	git ls-files | tar -cf - -T - | tar -xf - -C build/swap
	cd build/swap && patch -p1 < tests/faults/swap_tap_test.patch && $(MAKE) netlists
	cd build/swap && signoff sim $(CONFIG) chain --corner tt | tee ../swap_check.txt

# Studies outside CI; their results are recorded in doc/datasheet.rst. Each crossing runs every
# block's shortest bench at the crossing's own temperature.
CROSSINGS := ss_hot:125 ff_hot_low:125 ff_cold_high:-40 ss_bcs:-40 ff_wcs:125

crossings: setup netlists
	@mkdir -p build/studies
	@for crossing in $(CROSSINGS); do corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	    signoff sim signoff/studies/crossings.toml limiter integrator_loop tap_load --corner $$corner --at temp=$$temp \
	        --out build/studies/crossings_$$corner | tee build/studies/crossings_$$corner.txt; \
	    signoff sim signoff/studies/crossings.toml modulator --corner $$corner --at vin=0.01 \
	        --out build/studies/crossings_modulator_$$corner | tee -a build/studies/crossings_$$corner.txt; \
	done

# Ten fixed-seed samples at tt. The calibration bench takes 60 to 90 CPU-minutes a sample, so the
# quick benches have their own target.
mismatch: setup netlists
	@mkdir -p build/studies
	signoff sim signoff/studies/mismatch.toml calibration limiter tap_load --corner tt --samples 10 \
	    --out build/studies/mismatch | tee build/studies/mismatch.txt

mismatch-quick: setup netlists
	@mkdir -p build/studies
	signoff sim signoff/studies/mismatch.toml limiter tap_load --corner tt --samples 10 \
	    --out build/studies/mismatch_quick | tee build/studies/mismatch_quick.txt

# Production trim and calibration of model parts at each corner and four fixed-seed mismatch samples,
# outside CI, from the block parameters that make sweep-level recorded. Each part gets its own JSON,
# and a part that fails leaves none.
PRODUCTION_CORNERS := tt slow fast
PRODUCTION_SAMPLES := 0 1 2 3

production: setup
	python3 model/production.py --corners $(PRODUCTION_CORNERS) --samples $(PRODUCTION_SAMPLES) \
	    --parameters build/sweeps --out build/production

# The limiter's transfer at the three corners for the datasheet. doc/data/limiter_sweep.csv and
# doc/limiter_transfer.png are written here and committed.
curves: setup netlists
	@mkdir -p build/studies
	signoff sim signoff/studies/curves.toml limiter_sweep --corner tt,slow,fast \
	    --out build/studies/curves | tee build/studies/curves.txt
	python3 doc/plots.py limiter-data doc/data/limiter_sweep.csv $(foreach corner,tt slow fast,\
	    $(corner)=build/studies/curves/spec/limiter_sweep/$(corner)/run.log)
	python3 doc/plots.py limiter-plot doc/data/limiter_sweep.csv doc/limiter_transfer.png

# Model sweeps outside CI: one model bench run a corner, then the model alone. Results go to
# build/sweeps and build/sweeps_temperature (level.csv, temperature.csv) and are quoted in the datasheet;
# the level sweep also writes doc/data/model_level.csv and doc/model_transfer.png, which are committed.
# signoff sim exits non-zero on a missed row, which must not stop the sweep; a run that made no block
# parameters stops sweep.py instead.
SWEEP_CORNERS := tt slow fast
SWEEP_TEMPS := -40 -10 27 60 90 125

sweep-level: setup netlists
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/sweeps/$$corner > build/sweeps/$$corner.txt; \
	    cat build/sweeps/$$corner.txt; done
	python3 model/sweep.py level build/sweeps
	python3 doc/plots.py model-data doc/data/model_level.csv build/sweeps
	python3 doc/plots.py model-plot doc/data/model_level.csv doc/model_transfer.png

sweep-temperature: setup netlists
	@mkdir -p build/sweeps_temperature
	@for corner in $(SWEEP_CORNERS); do \
	    MODEL_TEMPS="$(SWEEP_TEMPS)" signoff sim $(CONFIG) model --corner $$corner --out build/sweeps_temperature/$$corner \
	        > build/sweeps_temperature/$$corner.txt; cat build/sweeps_temperature/$$corner.txt; done
	python3 model/sweep.py temperature build/sweeps_temperature

clean:
	rm -rf build
