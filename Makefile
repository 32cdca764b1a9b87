# cuscycleadc build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PHASE_FILES := benches/phases/copier_n.inc benches/phases/copier_p.inc \
	benches/phases/adc10.inc benches/phases/adc6.inc \
	benches/phases/adc10_8mhz.inc benches/phases/adc_power.inc

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: all phases check-phases unit layout convert test clean

all: phases layout

# draw every block from its Magic script
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# generate the bench phase sources
phases:
	$(PYTHON) scripts/phases.py copier_n --start-ns 250 --output benches/phases/copier_n.inc
	$(PYTHON) scripts/phases.py copier_p --start-ns 250 --output benches/phases/copier_p.inc
	$(PYTHON) scripts/phases.py words --modes 6,10,10,10,10,10,6,10 --inputs 20.30,0.95,10.30,20.30,30.30,39.05,20.30,39.05 --output benches/phases/adc10.inc
	$(PYTHON) scripts/phases.py words --modes 6,6,6,6,6,6 --inputs 20.30,0.95,10.30,20.30,30.30,39.05 --output benches/phases/adc6.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,10,10,10 --inputs 20.30,0.95,10.30,20.30,30.30,39.05 --period-ns 125 --start-ns 2000 --output benches/phases/adc10_8mhz.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,6,6 --inputs 20.30,0.95,39.05,0.95,39.05 --output benches/phases/adc_power.inc

# regenerate and compare with the committed files
check-phases: phases
	@git diff --exit-code -- $(PHASE_FILES) && echo "phases: committed phase files match their generator"

unit:
	$(PYTHON) -m unittest discover -s tests -v

# the five inputs at typical, both modes
convert:
	$(SIGNOFF) sim signoff/cuscycleadc.toml adc10 --corner tt --samples 0
	$(SIGNOFF) sim signoff/cuscycleadc.toml adc6 --corner tt --samples 0

test: check-phases unit layout
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

clean:
	rm -rf build
