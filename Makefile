# sieldo
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all setup cells test signoff pending soa clean

all: test signoff

# install the Python test runner where it is missing
setup:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest numpy

# regenerate the typed-out netlists
cells:
	$(PYTHON) cells/gen_trim_divider.py

test: setup
	$(PYTHON) -m pytest -q tests

# run every configuration whole and stop on FAIL or ERROR
signoff: setup
	@mkdir -p build; status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# list the devices over their rating at fast_hot with the kit's SWSOA switch on
soa:
	signoff sim signoff/sieldo.toml soa --corner fast_hot --out build/soa
	$(PYTHON) benches/soa_list.py build/soa/spec/soa/fast_hot/run.log 3.6 | tee build/soa/devices.txt

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
