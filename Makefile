PYTHON := build/venv/bin/python
IBDEL := $(PYTHON) -m ibdel
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# the fixed sample: every signoff/sample_*.toml is generated from these lists
SAMPLE_1V8 := --flavour svt --corner tt_025C_1v80 --cells inv_1 inv_2 inv_4 nand4_1

.PHONY: library test sample unit gate signoff-sample pending configs samples

library: sample signoff-sample

test: sample unit signoff-sample pending

build/venv/ready: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

sample: build/venv/ready
	$(IBDEL) build $(SAMPLE_1V8)

unit: build/venv/ready
	$(PYTHON) -m pytest -q

gate: build/venv/ready
	$(IBDEL) gate $(SAMPLE_1V8)

signoff-sample:
	signoff run signoff/sample_1v8.toml

pending: build/venv/ready
	$(IBDEL) pending

configs: build/venv/ready
	$(IBDEL) config sample_1v8 $(SAMPLE_1V8)

samples: sample
	mkdir -p samples reports
	cp build/lib/ibdel_svt__tt_025C_1v80.lib samples/
	cp build/reports/unseen__svt__tt_025C_1v80.txt reports/
