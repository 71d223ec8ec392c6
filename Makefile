# kumcml build and checks

PYTHON ?= python3
KUMCML = $(PYTHON) -m kumcml
SOURCES = $(shell find kumcml -name '*.py')
SWING = 300m
RATE = 5G

.PHONY: all install views characterisation tables check test signoff predictions clean

all: install views characterisation

install: build/.installed

build/.installed: pyproject.toml $(SOURCES)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

CELLS = cmp_thr cmp_zero summer xor tap_unit
views: $(foreach cell,$(CELLS),build/dfe/$(cell)/$(cell).gds)

# npn13G2 tables at every corner, which the sizing reads from data/characterisation; signoff holds the
# committed tables to these. `make tables` writes the committed tables and the plots in doc/characterisation.
CHARACTERISE = $(KUMCML) characterise npn13G2 --corners typ,slow,fast,cold_low --work build/characterisation/runs

characterisation: build/characterisation/npn13G2_typ.csv

build/characterisation/npn13G2_typ.csv: build/.installed kumcml/characterise.py
	$(CHARACTERISE) -o build/characterisation

tables: build/.installed
	$(CHARACTERISE) -o data/characterisation --plots doc/characterisation

# Size the slice's cells. The threshold comparators take 6 against 51 sense instances where the sizing's static
# centring picks 6 against 55: 6 against 51 centred the extracted clocked thresholds as the comparator bench read
# them before it warmed up. Read warm, cmp_hi's thresholds lie 0.0 to 0.45 mV above the static prediction, with up
# to 2.1 mV of hysteresis at slow, and threshold_error misses at fast (design review, P9).
SIZED = $(foreach cell,$(CELLS),build/dfe/$(cell)/cell.json)

$(SIZED) &: build/.installed $(wildcard data/characterisation/*.csv)
	$(KUMCML) size dfe --levels 4 --taps 1 --isi 0.5 --swing $(SWING) --rate $(RATE) --sense 6:51 -o build/dfe

define views_of
build/dfe/$(1)/$(1).spice: build/dfe/$(1)/cell.json
	$$(KUMCML) emit spice build/dfe/$(1)

build/dfe/$(1)/$(1).gds: build/dfe/$(1)/cell.json build/dfe/$(1)/$(1).spice $$(wildcard kumcml/layout/*.py)
	$$(KUMCML) emit gds build/dfe/$(1)
endef
$(foreach cell,$(CELLS),$(eval $(call views_of,$(cell))))

check: test check-layout signoff predictions

test: install
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/dfe_slice.toml

# signoff runs no bench that no row uses, so the preamplifiers' step bench runs here, on signoff's extracted
# netlists, and the predictions check holds the sizing's gain and tau_P to it
NETLISTS = build/signoff/dfe_slice/netlists

predictions:
	$(PYTHON) -m kumcml.benches.preamp --cells $(NETLISTS)/cmp_thr.spice $(NETLISTS)/cmp_zero.spice -o build/preamp
	$(KUMCML) check predictions --report build/signoff/dfe_slice/report.json --preamp build/preamp $(foreach cell,cmp_thr cmp_zero summer tap_unit,build/dfe/$(cell))

.PHONY: check-layout
check-layout: views
	$(KUMCML) check layout $(foreach cell,$(CELLS),build/dfe/$(cell))

clean:
	rm -rf build
