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
TYPICAL_JOBS ?= $(words $(TYPICAL_BENCHES))
TYPICAL_FLAGS ?=
empty :=
space := $(empty) $(empty)

include rtl/rtl.mk
include flow/flow.mk

OPENVAF ?= openvaf
MODEL_OSDI := build/model/pa_cell_model.osdi

.PHONY: model model-records curves all typical layout pictures unit signoff test clean cellmap cellcheck cellmap-doc crossings twotone-corners spacing

all: rtl layout model

# the behavioural power cell, loaded by every simulation through [spice] osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/pa_cell_model.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the driver at the typical corner: idle current, trim with the logic acting, one-tone sweep;
# on a shared machine, TYPICAL_JOBS=2 TYPICAL_FLAGS="-j 1" keeps it to two simulations at a time
typical: rtl layout
	@mkdir -p build/typical
	@$(MAKE) --no-print-directory -k -j $(TYPICAL_JOBS) $(TYPICAL_BENCHES:%=typical-%)

# one bench of typical, its log in build/typical; its figures and rows are printed when it ends.
# signoff sim judges every row at the corner it runs, so rows held at another corner alone (gain_slow, at
# ss_2v3_m40c) are left out of the printout
OTHER_CORNER_ROWS := gain_slow

typical-%:
	@echo "$*: started at $$(date +%T)"
	@start=$$(date +%s); \
	signoff sim $(TYPICAL_FLAGS) signoff/shapacg.toml $* --corner $(TYPICAL) > build/typical/$*.log 2>&1; status=$$?; \
	grep -E '^($* |row |SIGNOFF)' build/typical/$*.log | grep -vE '^row ($(subst $(space),|,$(OTHER_CORNER_ROWS))),' | sed 's/^/$*: /'; \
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

# shortest bench of each block at the crossings of the ranges, and the overdrive case, recorded runs outside CI
CROSSINGS := ss_2v3_m40c_bcs ff_2v3_105c_wcs
CROSSING_BENCHES := idle startup stability trim env_det_block cg_shaper_block onetone
OVERDRIVE_CORNERS := tt_2v7_27c ss_2v7_m40c ff_2v7_105c

crossings: rtl
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/records/crossings.toml $$bench --corner $$corner --out build/signoff/crossings-$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.log 2>&1; echo "$$bench $$corner: exit $$?"; \
	  grep -E "^$$bench " build/crossings/$$bench-$$corner.log; done; done
	@for corner in $(OVERDRIVE_CORNERS); do \
	  signoff sim signoff/records/crossings.toml overdrive --corner $$corner --out build/signoff/crossings-overdrive-$$corner \
	    > build/crossings/overdrive-$$corner.log 2>&1; echo "overdrive $$corner: exit $$?"; \
	  grep -E "^overdrive " build/crossings/overdrive-$$corner.log; done

# the transistors' two-tone in both modes at the slow and fast corners, a recorded run outside CI
COMPARE_CORNERS := ss_2v3_m40c ff_2v7_105c

twotone-corners: rtl layout model
	@mkdir -p build/records
	@for corner in $(COMPARE_CORNERS); do \
	  TWOTONE_COMPARE=1 signoff sim signoff/shapacg.toml twotone --corner $$corner --out build/signoff/records-twotone-$$corner \
	    > build/records/twotone-$$corner.log 2>&1; echo "twotone $$corner: exit $$?"; \
	  grep -E '^twotone ' build/records/twotone-$$corner.log; done

# the transistors' two-tone in both modes at 2, 10 and 20 MHz tone spacing and against output at 10 MHz,
# at tt_2v5_27c, a recorded run outside CI (doc/generated/spacing-tt_2v5_27c.rst, failures too)
SPACING_CORNER := tt_2v5_27c

spacing: rtl layout model
	@mkdir -p build/records
	@status=0; signoff sim signoff/records/spacing.toml spacing --corner $(SPACING_CORNER) --out build/signoff/records-spacing \
	  > build/records/spacing-$(SPACING_CORNER).log 2>&1 || status=$$?; \
	grep -E '^spacing ' build/records/spacing-$(SPACING_CORNER).log; \
	$(PYTHON) benches/spacing.py --summary build/signoff/records-spacing/spec/spacing/$(SPACING_CORNER) \
	  build/records/spacing-$(SPACING_CORNER).log || status=1; \
	echo "spacing: exit $$status"; exit $$status

# the model fitted at each corner by its bench, then its long records: imd3 against output in both modes,
# and am-am and am-pm against vcg (doc/generated/model-records.rst, build/records); the transistors'
# improvement stands beside the model's where a two-tone run of it is in build (twotone-corners, a sign-off run)
RECORD_CORNERS := tt_2v5_27c ss_2v3_m40c ff_2v7_105c
TWOTONE_LOGS ?= $(wildcard build/records/twotone-*.log $(RUN)/spec/twotone/*/command.log)

model-records: model
	@mkdir -p build/records
	@for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/shapacg.toml model --corner $$corner --out build/signoff/records-model-$$corner \
	    > build/records/model-$$corner.log 2>&1; \
	  [ -f build/signoff/records-model-$$corner/spec/model/$$corner/pa_cell_model.param ] \
	    || { echo "model $$corner: failed, see build/records/model-$$corner.log"; exit 1; }; \
	  grep -E '^model ' build/records/model-$$corner.log; done
	$(PYTHON) benches/model_records.py $(foreach corner,$(RECORD_CORNERS),build/signoff/records-model-$(corner)/spec/model/$(corner)) \
	  $(if $(strip $(TWOTONE_LOGS)),--twotone $(TWOTONE_LOGS))

# the datasheet's curves in doc/, from a sign-off run that has the one-tone records and from the model records
RUN ?= build/signoff/shapacg
RECORDS ?= build/records

curves:
	$(PYTHON) doc/curves.py $(RUN) $(RECORDS)

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean: rtl-clean
	rm -rf build
