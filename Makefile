PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := tt_2v5_27c
TYPICAL_BENCHES := idle system onetone
TYPICAL_JOBS ?= $(words $(TYPICAL_BENCHES))
TYPICAL_FLAGS ?=

include rtl/rtl.mk

.PHONY: all typical unit signoff test clean

all: rtl

# the driver at the typical corner: idle current, trim with the logic acting, one-tone sweep;
# on a shared machine, TYPICAL_JOBS=2 TYPICAL_FLAGS="-j 1" keeps it to two simulations at a time
typical: rtl
	@mkdir -p build/typical
	@$(MAKE) --no-print-directory -k -j $(TYPICAL_JOBS) $(TYPICAL_BENCHES:%=typical-%)

# one bench of typical, its log in build/typical; its figures and rows are printed when it ends
typical-%:
	@echo "$*: started at $$(date +%T)"
	@start=$$(date +%s); \
	signoff sim $(TYPICAL_FLAGS) signoff/shapacg.toml $* --corner $(TYPICAL) > build/typical/$*.log 2>&1; status=$$?; \
	grep -E '^($* |row |SIGNOFF)' build/typical/$*.log | sed 's/^/$*: /'; \
	echo "$*: finished in $$(( $$(date +%s) - start )) s, exit $$status, log build/typical/$*.log"; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean: rtl-clean
	rm -rf build
