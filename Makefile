PYTHON := build/venv/bin/python
IBDEL := $(PYTHON) -m ibdel
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# cells, flavours and corners; every signoff/sample_*.toml and library_*.toml is generated from these lists
CELLS := inv_1 inv_2 inv_4 nand4_1
# a committed Liberty sample stays under 200 kB, so it holds these cells only
SAMPLE_CELLS := inv_1 nand4_1
FLAVOURS_1V8 := svt lvt hvt
FLAVOURS_G5 := g5v0d10v5
TYPICAL_1V8 := tt_025C_1v80
TYPICAL_G5 := tt_025C_3v30
CORNERS_1V8 := $(TYPICAL_1V8) ss_100C_1v60 ff_n40C_1v95
CORNERS_G5 := $(TYPICAL_G5) ss_100C_3v00 ff_n40C_5v50

# the fixed sample is every flavour at the typical corner of its supply
SAMPLE := --flavour $(FLAVOURS_1V8) $(FLAVOURS_G5) --corner $(TYPICAL_1V8) $(TYPICAL_G5) --cells $(CELLS)
SAMPLE_1V8 := --flavour $(FLAVOURS_1V8) --corner $(TYPICAL_1V8) --cells $(CELLS)
SAMPLE_G5 := --flavour $(FLAVOURS_G5) --corner $(TYPICAL_G5) --cells $(CELLS)
LIBRARY := --flavour $(FLAVOURS_1V8) $(FLAVOURS_G5) --corner $(CORNERS_1V8) $(CORNERS_G5) --cells $(CELLS)
LIBRARY_1V8 := --flavour $(FLAVOURS_1V8) --corner $(CORNERS_1V8) --cells $(CELLS)
LIBRARY_G5 := --flavour $(FLAVOURS_G5) --corner $(CORNERS_G5) --cells $(CELLS)

.PHONY: library test sample full unit gate signoff-sample signoff-library pending configs samples reports

library: full signoff-library

test: sample unit signoff-sample pending

build/venv/ready: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

sample: build/venv/ready
	$(IBDEL) build $(SAMPLE) --sample $(SAMPLE_CELLS)

full: build/venv/ready
	$(IBDEL) build $(LIBRARY)

unit: build/venv/ready
	$(PYTHON) -m pytest -q

gate: build/venv/ready
	$(IBDEL) gate $(SAMPLE)

signoff-sample:
	signoff run signoff/sample_1v8.toml
	signoff run signoff/sample_g5v0d10v5.toml

signoff-library:
	signoff run signoff/library_1v8.toml
	signoff run signoff/library_g5v0d10v5.toml

pending: build/venv/ready
	$(IBDEL) pending

configs: build/venv/ready
	$(IBDEL) config sample_1v8 $(SAMPLE_1V8) --rebuilt
	$(IBDEL) config sample_g5v0d10v5 $(SAMPLE_G5) --rebuilt
	$(IBDEL) config library_1v8 $(LIBRARY_1V8)
	$(IBDEL) config library_g5v0d10v5 $(LIBRARY_G5)

# the residual figures and the gate reports of every corner come from the full build
reports: full
	mkdir -p reports
	cp build/reports/unseen__*.txt build/figures/residuals__*.png reports/

samples: sample
	mkdir -p samples reports
	for flavour in $(FLAVOURS_1V8); do \
	    cp build/lib/sample/ibdel_$${flavour}__$(TYPICAL_1V8).lib build/datasheet/datasheet__$${flavour}__$(TYPICAL_1V8).txt samples/; done
	for flavour in $(FLAVOURS_G5); do \
	    cp build/lib/sample/ibdel_$${flavour}__$(TYPICAL_G5).lib build/datasheet/datasheet__$${flavour}__$(TYPICAL_G5).txt samples/; done
