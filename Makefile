PYTHON ?= python3
CORNERS ?= tt_025C_1v80 tt_025C_1v80_10y_in50_summed
LIBS := $(foreach corner,$(CORNERS),build/lib/bti_$(corner).lib)
SOURCES := $(wildcard threshager/*.py threshager/*.toml decks/*.j2) pyproject.toml

.PHONY: install build test signoff samples clean

install: build/.installed

build/.installed: $(SOURCES)
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

build: $(LIBS)

$(LIBS) &: build/.installed
	thresh-ager build --corners $(CORNERS)

test: build
	thresh-ager left-out
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bti.toml

# committed samples of the libraries, compared with fresh builds by signoff's rebuilt check
samples: build
	cp $(LIBS) lib/

clean:
	rm -rf build
