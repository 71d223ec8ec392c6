# kumcml build and checks

PYTHON ?= python3
KUMCML = $(PYTHON) -m kumcml
SOURCES = $(shell find kumcml -name '*.py')
SWING = 300m
RATE = 5G

.PHONY: all install views check test signoff predictions clean

all: install views

install: build/.installed

build/.installed: pyproject.toml $(SOURCES)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

views: build/cmp_thr/cmp_thr.gds build/cmp_zero/cmp_zero.gds

# size the two comparators, then write each netlist and layout
build/cmp_thr/cell.json: build/.installed
	$(KUMCML) size latch --swing $(SWING) --rate $(RATE) --threshold +67m -o build/cmp_thr

build/cmp_zero/cell.json: build/.installed
	$(KUMCML) size latch --swing $(SWING) --rate $(RATE) --threshold 0 --regen 8 -o build/cmp_zero

define views_of
build/$(1)/$(1).spice: build/$(1)/cell.json
	$$(KUMCML) emit spice build/$(1)

build/$(1)/$(1).gds: build/$(1)/cell.json build/$(1)/$(1).spice $$(wildcard kumcml/layout/*.py)
	$$(KUMCML) emit gds build/$(1)
endef
$(foreach cell,cmp_thr cmp_zero,$(eval $(call views_of,$(cell))))

check: test check-layout signoff predictions

test: install
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/dfe_slice.toml

predictions:
	$(KUMCML) check predictions --report build/signoff/dfe_slice/report.json build/cmp_thr build/cmp_zero

.PHONY: check-layout
check-layout: views
	$(KUMCML) check layout build/cmp_thr build/cmp_zero

clean:
	rm -rf build
