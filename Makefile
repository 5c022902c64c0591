# Emetrim build: schematics to netlists, benches through signoff, model tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/emetrim.toml

.PHONY: all setup netlists demo test check swap-check clean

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

demo: setup netlists
	signoff sim $(CONFIG) chain --corner tt

test: setup netlists
	python3 -m pytest -q tests

# Every configuration in signoff/, whole; only SIGNOFF PASS is signed off.
check: test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; done; exit $$status

# A copy with TAP and TEST swapped at the core must fail chain_gain. Too long for CI, so it is
# run by hand and its result kept in doc/design_review.rst.
swap-check: netlists
	rm -rf build/swap && mkdir -p build/swap
	git ls-files | tar -cf - -T - | tar -xf - -C build/swap
	cd build/swap && patch -p1 < tests/faults/swap_tap_test.patch && $(MAKE) netlists
	cd build/swap && signoff sim $(CONFIG) chain --corner tt | tee ../swap_check.txt

clean:
	rm -rf build
