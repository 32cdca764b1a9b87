# cuscycleadc build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PHASE_FILES := benches/phases/copier_n.inc benches/phases/copier_p.inc \
	benches/phases/adc10.inc benches/phases/adc6.inc \
	benches/phases/adc10_8mhz.inc benches/phases/adc_power.inc \
	benches/phases/adc_range.inc benches/phases/edges.inc benches/adc_power_top.sp \
	benches/phases/cycle.inc

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

.PHONY: all phases check-phases unit layout images convert mismatch crossings sweeps test clean

all: phases layout

# draw every block from its Magic script
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# layout pictures for the documents, with KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
images: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/copier_n.gds --output doc/img/copier_n.png
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/copier_p.gds --output doc/img/copier_p.png

# generate the bench phase sources, and the top netlist with block ammeters for adc_power
phases:
	$(PYTHON) scripts/phases.py copier_n --start-ns 250 --output benches/phases/copier_n.inc
	$(PYTHON) scripts/phases.py copier_p --start-ns 250 --output benches/phases/copier_p.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,10,10,10,6,10,6,10 --inputs 20.30,39.05,0.95,10.30,20.30,30.30,20.30,39.05,20.30,0.95 --start-ns 2500 --output benches/phases/adc10.inc
	$(PYTHON) scripts/phases.py words --modes 10,6,6,6,6,6 --inputs 20.30,0.95,10.30,20.30,30.30,39.05 --output benches/phases/adc6.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,10,10,10 --inputs 20.30,0.95,10.30,20.30,30.30,39.05 --period-ns 125 --start-ns 2000 --output benches/phases/adc10_8mhz.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,6,6 --inputs 20.30,0.95,39.05,0.95,39.05 --output benches/phases/adc_power.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,10,10,10 --inputs 20.30,0,0.95,45,39.05 --output benches/phases/adc_range.inc
	$(PYTHON) scripts/phases.py words --modes 10,10,6 --skip-periods 10 --start-ns 50 --output benches/phases/edges.inc
	$(PYTHON) scripts/metered_top.py circuits/cuscycleadc.sp --output benches/adc_power_top.sp
	$(PYTHON) scripts/phases.py cycle --start-ns 1000 --input-ua 39.05 --output benches/phases/cycle.inc

# regenerate and compare with the committed files
check-phases: phases
	@git diff --exit-code -- $(PHASE_FILES) && echo "phases: committed phase files and metered top netlist match their generators"

unit:
	$(PYTHON) -m unittest discover -s tests -v

# the five inputs at typical, both modes; each tool's log under build/convert
convert:
	@mkdir -p build/convert
	@echo "convert: drawing the copier pairs (build/convert/layout.log)"
	@$(MAKE) --no-print-directory layout > build/convert/layout.log 2>&1 || \
		{ echo "convert: layout failed, see build/convert/layout.log" >&2; exit 1; }
	@for bench in adc10 adc6; do \
		echo "convert: $$bench at tt (build/convert/$$bench.log)"; \
		$(SIGNOFF) sim signoff/cuscycleadc.toml $$bench --corner tt --samples 0 \
			--out build/convert/$$bench > build/convert/$$bench.log 2>&1 || true; \
	done
	@$(PYTHON) scripts/convert_table.py build/convert

# adc10 in mismatch, five fixed seeds at each of two corners, outside CI; make -j2 runs
# the corners side by side
MISMATCH_JOBS ?= 5
mismatch: mismatch-tt mismatch-ss_cold

mismatch-%: layout
	$(SIGNOFF) sim signoff/cuscycleadc.toml adc10 --corner $* --samples 5 -j $(MISMATCH_JOBS) --out build/mismatch/$*

# each block's shortest bench at the crossings the signed corners leave out
crossings: layout
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF) --output doc/crossings.rst

# Simulations at once: one a core. Eight at once on this machine's eight cores cost each
# run about 40 % more CPU time than four (threshold bench at tt: 52, 54 and 74 s at one,
# four and eight at once), but CI's 120 minutes are wall time.
SIGNOFF_JOBS ?= $(shell nproc)

# the list of all that is not met or not built, then every configuration in signoff/
test: check-phases unit layout
	@mkdir -p build
	@echo "test: signoff/pending, every figure not met and every part not built"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
		echo "test: signoff run $$config -j $(SIGNOFF_JOBS)"; \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

# the mismatch sweeps of the threshold and calsrc benches, outside CI for its time budget
sweeps: layout
	$(SIGNOFF) run sweeps/mismatch.toml -j $(SIGNOFF_JOBS) | tee build/signoff-mismatch.log
	@tail -n 1 build/signoff-mismatch.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
