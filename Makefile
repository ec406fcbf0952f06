# the project's own Python environment, so an install never touches another checkout's
VENV ?= .venv
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORNERS ?= tt_025C_1v80 tt_025C_1v80_10y_in50_summed tt_025C_1v80_10y_in00_summed \
           tt_025C_1v80_10y_in100_summed tt_025C_1v80_10y_in50_stacked
# the CI sample: these cells are measured in ngspice in every build, the others read from their committed data in models/
MODEL_CELLS ?= sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso0p_1
LIBS := $(foreach corner,$(CORNERS),build/lib/bti_$(corner).lib)
SOURCES := $(wildcard threshager/*.py threshager/*/*.py threshager/*/*.toml decks/*.j2) pyproject.toml

.PHONY: install build test signoff samples models clean

install: $(VENV)/.installed

# setuptools keeps what it built before in build/python, so a module that moved would be installed twice
$(VENV)/.installed: $(SOURCES)
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	rm -rf build/python
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	touch $@

build: $(LIBS)

# a stopped build keeps its finished ngspice runs in build/cache, and the next one reuses them
$(LIBS) &: $(VENV)/.installed
	thresh-ager build --corners $(CORNERS) --model-cells $(MODEL_CELLS)

test: build
	thresh-ager left-out
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bti.toml

# committed samples of the libraries, compared with fresh builds by signoff's rebuilt check
samples: build
	cp $(LIBS) lib/

# every cell measured in ngspice, its aging model and data committed in models/ with the digest of what made them
models: $(VENV)/.installed
	thresh-ager build --corners $(CORNERS)
	thresh-ager commit-data

clean:
	rm -rf build
