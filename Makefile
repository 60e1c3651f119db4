PYTHON := build/venv/bin/python
IBDEL := $(PYTHON) -m ibdel
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# cells, flavours and corners; every signoff/sample_*.toml and library_*.toml is generated from these lists
# the fixed sample is every kind at drive 1, with the inverters and pass stages at drives 2 and 4 for the flavour fit
CELLS := inv_1 inv_2 inv_4 buf_1 nand2_1 nor2_1 nand4_1 nor3_1 xor2_1 tgate_1 tgate_2 tgate_4 \
	tgline1_1 tgline2_1 tgline3_1 tgline4_1
LIBRARY_CELLS := inv_1 inv_2 inv_4 buf_1 buf_2 buf_4 nand2_1 nand2_2 nand2_4 nor2_1 nor2_2 nor2_4 \
	nand4_1 nand4_2 nand4_4 nor3_1 nor3_2 nor3_4 xor2_1 xor2_2 xor2_4 tgate_1 tgate_2 tgate_4 \
	tgline1_1 tgline1_2 tgline1_4 tgline2_1 tgline2_2 tgline2_4 tgline3_1 tgline3_2 tgline3_4 tgline4_1 tgline4_2 tgline4_4
# a committed Liberty sample stays under 200 kB, so it holds these cells only
SAMPLE_CELLS := inv_1 nand4_1 nor2_1 tgate_1 tgline4_1
# hd cells from the kit's own netlists, characterised beside the hvt flavour at the 1.8 V corners
KIT_CELLS := inv_2 nand4_1 nor3_1 xor2_1 mux2i_1 buf_8
KIT_SAMPLE_CELLS := inv_2 mux2i_1
FLAVOURS_1V8 := svt lvt hvt
FLAVOURS_G5 := g5v0d10v5
TYPICAL_1V8 := tt_025C_1v80
TYPICAL_G5 := tt_025C_3v30
CORNERS_1V8 := $(TYPICAL_1V8) ss_100C_1v60 ff_n40C_1v95
CORNERS_G5 := $(TYPICAL_G5) ss_100C_3v00 ff_n40C_5v50
# of the lvt and hvt nor3 cells only hvt nor3_1 at ss_100C_1v60 and hvt nor3_4 at ff_n40C_1v95 are written, so the full
# library's exchange fault takes its read-back line at ss_100C_1v60 (signoff/pending)
EXCHANGE_CORNER := ss_100C_1v60
# the fitter fault shows on the inverter and the netlist fault on the nand4, whose gate takes the inverters' shapes and
# flavour level
SVT_FAULT_CELLS := inv_1 inv_2 inv_4 nand4_1

# the fixed sample is every flavour at the typical corner of its supply, with the kit cells at tt
SAMPLE := --flavour $(FLAVOURS_1V8) $(FLAVOURS_G5) --corner $(TYPICAL_1V8) $(TYPICAL_G5) --cells $(CELLS) --kit $(KIT_CELLS)
SAMPLE_1V8 := --flavour $(FLAVOURS_1V8) --corner $(TYPICAL_1V8) --cells $(CELLS)
SAMPLE_G5 := --flavour $(FLAVOURS_G5) --corner $(TYPICAL_G5) --cells $(CELLS)
SAMPLE_KIT := --kit $(KIT_CELLS) --corner $(TYPICAL_1V8)
LIBRARY := --flavour $(FLAVOURS_1V8) $(FLAVOURS_G5) --corner $(CORNERS_1V8) $(CORNERS_G5) --cells $(LIBRARY_CELLS) \
	--kit $(KIT_CELLS)
LIBRARY_1V8 := --flavour $(FLAVOURS_1V8) --corner $(CORNERS_1V8) --cells $(LIBRARY_CELLS)
LIBRARY_G5 := --flavour $(FLAVOURS_G5) --corner $(CORNERS_G5) --cells $(LIBRARY_CELLS)
LIBRARY_KIT := --kit $(KIT_CELLS) --corner $(CORNERS_1V8)

.PHONY: library test sample full unit gate gate-svt sample-lvt-hvt mapping signoff-sample signoff-library kit-report-sample \
	kit-report-library pending configs samples reports kit-reports review review-library library-lvt-hvt paths cases

library: full paths mapping signoff-library kit-report-library

test: sample unit paths mapping signoff-sample kit-report-sample pending

build/venv/ready: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

sample: build/venv/ready
	$(IBDEL) build $(SAMPLE) --sample $(SAMPLE_CELLS) --kit-sample $(KIT_SAMPLE_CELLS)

full: build/venv/ready
	$(IBDEL) build $(LIBRARY)

unit: build/venv/ready
	$(PYTHON) -m pytest -q

gate: build/venv/ready
	$(IBDEL) gate $(SAMPLE)

# the planted faults' own runs, each only what its patch needs to show: the svt gate of the inverters, which give the
# slope shapes and the flavour level, and the nand4 for the fitter and netlist faults, and the lvt and hvt libraries of
# one corner for the exchange
gate-svt: build/venv/ready
	$(IBDEL) gate --flavour svt --corner $(TYPICAL_1V8) --cells $(SVT_FAULT_CELLS)

sample-lvt-hvt: build/venv/ready
	$(IBDEL) build --flavour lvt hvt --corner $(TYPICAL_1V8) --cells $(CELLS) --sample $(SAMPLE_CELLS)

library-lvt-hvt: build/venv/ready
	$(IBDEL) build --flavour lvt hvt --corner $(EXCHANGE_CORNER) --cells $(LIBRARY_CELLS)

# the delay-line paths of every written library of a flavour, timed by OpenSTA against their transients; a path that no
# library can build stands in signoff/pending
paths: build/venv/ready
	$(IBDEL) paths --lib $(filter-out build/lib/ibdel_kit__%,$(wildcard build/lib/ibdel_*.lib))

# every written library maps the adder of tests/cases, but those that signoff/pending names as unable to; the
# committed samples under lib/sample are left out
mapping: build/venv/ready
	$(IBDEL) map --lib $(wildcard build/lib/*.lib)

signoff-sample:
	signoff run signoff/sample_1v8.toml
	signoff run signoff/sample_g5v0d10v5.toml
	signoff run signoff/sample_kit.toml

signoff-library:
	signoff run signoff/library_1v8.toml
	signoff run signoff/library_g5v0d10v5.toml
	signoff run signoff/library_kit.toml

# error histograms and reports of the kit cells from signoff's reference tables
kit-report-sample: build/venv/ready
	$(IBDEL) kit-report sample_kit

kit-report-library: build/venv/ready
	$(IBDEL) kit-report library_kit

pending: build/venv/ready
	$(IBDEL) pending

configs: build/venv/ready
	$(IBDEL) config sample_1v8 $(SAMPLE_1V8) --rebuilt --remake 'make sample-lvt-hvt'
	$(IBDEL) config sample_g5v0d10v5 $(SAMPLE_G5) --rebuilt --remake 'make sample'
	$(IBDEL) config library_1v8 $(LIBRARY_1V8) --remake 'make library-lvt-hvt' --exchange-corner $(EXCHANGE_CORNER)
	$(IBDEL) config library_g5v0d10v5 $(LIBRARY_G5) --remake 'make full'
	$(IBDEL) config sample_kit $(SAMPLE_KIT) --rebuilt --remake 'make sample'
	$(IBDEL) config library_kit $(LIBRARY_KIT) --remake 'make full'

# every written table against fresh ngspice runs at its grid points and their log midpoints: the sample, or every
# flavour of the full library at the typical corner of its supply
review: build/venv/ready
	$(IBDEL) review $(SAMPLE)

review-library: build/venv/ready
	$(IBDEL) review --flavour $(FLAVOURS_1V8) $(FLAVOURS_G5) --corner $(TYPICAL_1V8) $(TYPICAL_G5) --cells $(LIBRARY_CELLS)

# the residual figures and the gate reports of every corner come from the full build, the review reports from
# make review-library on it
reports: full paths
	mkdir -p reports
	cp build/reports/unseen__*.txt build/reports/training__*.txt build/reports/flavour__*.txt build/figures/residuals__*.png reports/
	cp build/reports/review__*.txt reports/
	cp build/reports/paths__*.txt reports/

# the kit reports of the corners that signoff has compared
kit-reports:
	mkdir -p reports
	cp build/reports/kit__*.txt build/figures/kit_errors__*.png reports/

# the small svt path is the wire path of the sample, two buffers and 200 um of met2, with its specify module and
# SDF, all written by ibdel paths
samples: sample paths
	mkdir -p samples reports
	for flavour in $(FLAVOURS_1V8); do \
	    cp build/lib/sample/ibdel_$${flavour}__$(TYPICAL_1V8).lib build/datasheet/datasheet__$${flavour}__$(TYPICAL_1V8).txt samples/; done
	for flavour in $(FLAVOURS_G5); do \
	    cp build/lib/sample/ibdel_$${flavour}__$(TYPICAL_G5).lib build/datasheet/datasheet__$${flavour}__$(TYPICAL_G5).txt samples/; done
	cp build/lib/sample/ibdel_kit__$(TYPICAL_1V8).lib samples/
	cp build/paths/svt__$(TYPICAL_1V8)/wire_path.v samples/wire_path__svt__$(TYPICAL_1V8).v
	cp build/paths/svt__$(TYPICAL_1V8)/wire_path.spef samples/wire_path__svt__$(TYPICAL_1V8).spef
	cp build/paths/svt__$(TYPICAL_1V8)/wire_path_specify.v samples/wire_path_specify__svt__$(TYPICAL_1V8).v
	cp build/paths/svt__$(TYPICAL_1V8)/wire_path.sdf samples/wire_path__svt__$(TYPICAL_1V8).sdf

# the disable arc of hvt tgate_1 at ss_100C_1v60 from the whole build's fit file, which tests/test_side_states.py holds
# to ngspice between its lattice nodes
cases: build/venv/ready
	$(PYTHON) tests/cases/fit_case.py build/fit/hvt__ss_100C_1v60.json tests/cases/fit_hvt__ss_100C_1v60__tgate_1.json \
	    'ibdel_hvt__tgate_1/EN[disable]'
