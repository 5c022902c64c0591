# Emetrim build: schematics to netlists, benches through signoff, model tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/emetrim.toml

.PHONY: all netlists demo test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits non-zero on an unconnected pin but still writes the netlist,
# so the half-written file is removed to make the next run try again.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< || { rm -f $@; exit 1; }
	@test -s $@

demo: netlists
	signoff sim $(CONFIG) chain --corner tt

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
