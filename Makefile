PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYPICAL := tt_2v5_27c

include rtl/rtl.mk

.PHONY: all typical unit signoff test clean

all: rtl

# the driver at the typical corner: idle current, trim with the logic acting, one-tone sweep
typical: rtl
	signoff sim signoff/shapacg.toml idle --corner $(TYPICAL)
	signoff sim signoff/shapacg.toml system --corner $(TYPICAL)
	signoff sim signoff/shapacg.toml onetone --corner $(TYPICAL)

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean: rtl-clean
	rm -rf build
