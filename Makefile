PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := tt_2v5_27c
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := env_det cg_shaper

CORNER ?= tt_2v5_27c
VCG ?=
TYPICAL_BENCHES := idle system onetone

include rtl/rtl.mk

.PHONY: all typical layout pictures unit signoff test clean cellmap cellcheck cellmap-doc

all: rtl layout

# the driver at the typical corner: idle current, trim with the logic acting, one-tone sweep
typical: rtl layout
	@mkdir -p build/typical
	@$(MAKE) --no-print-directory -k -j $(words $(TYPICAL_BENCHES)) $(TYPICAL_BENCHES:%=typical-%)

# one bench of typical, its log in build/typical; its figures and rows are printed when it ends
typical-%:
	@echo "$*: started at $$(date +%T)"
	@start=$$(date +%s); \
	signoff sim signoff/shapacg.toml $* --corner $(TYPICAL) > build/typical/$*.log 2>&1; status=$$?; \
	grep -E '^($* |row |SIGNOFF)' build/typical/$*.log | sed 's/^/$*: /'; \
	echo "$*: finished in $$(( $$(date +%s) - start )) s, exit $$status, log build/typical/$*.log"; \
	exit $$status

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -zz -r $<

# committed pictures of the layouts
pictures: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	$(KLAYOUT) -zz -rd gds=$< -rd png=$@ -r layout/snapshot.py

# linearity map of pa_cell at one corner, a recorded run outside CI; VCG overrides the tt list of held values
cellmap:
	CELLMAP_VCG="$(VCG)" signoff sim signoff/records/cellmap.toml cellmap --corner $(CORNER)
	mkdir -p build/cellmap
	cp build/signoff/cellmap.sim.cellmap/spec/cellmap/$(CORNER)/cellmap.csv build/cellmap/$(CORNER).csv

# two-tone runs of pa_cell at held vcg values, against which the quasi-static calculation is checked
cellcheck:
	signoff sim signoff/records/cellmap.toml cellcheck --corner $(CORNER)
	mkdir -p build/cellmap
	cp build/signoff/cellmap.sim.cellcheck/spec/cellcheck/$(CORNER)/cellcheck.csv build/cellmap/$(CORNER)-check.csv

cellmap-doc:
	$(PYTHON) benches/cellmap_doc.py build/cellmap/$(CORNER).csv

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean: rtl-clean
	rm -rf build
