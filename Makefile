# sieldo
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all setup cells layout rules pictures test signoff pending soa review crossings mismatch mismatch_trimmed mismatch_model mismatch_report trimmed_dense plots clean

# drawn blocks, one Magic script each
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

all: test signoff

# install the Python test runner where it is missing
setup:
	@$(PYTHON) -c "import pytest, numpy, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q pytest numpy klayout

# regenerate the typed-out netlists
cells:
	$(PYTHON) cells/gen_trim_divider.py

# draw every block into build/gds, then add the layers that Magic leaves out
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/finish_gds.py
	@rm -rf build/gds/work/$*; mkdir -p build/gds/work/$*
	@echo "== magic $<"
	@cd build/gds/work/$* && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  </dev/null >magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	@test -s build/gds/work/$*/$*.gds || { echo "magic wrote no $*.gds"; tail -n 30 build/gds/work/$*/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish_gds.py build/gds/work/$*/$*.gds $@

# the project's own check of LU.b and the wide-line spacing on every drawn block
rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(LAYOUT_CELLS:%=build/gds/%.gds)

# one picture of each drawn block
pictures: layout
	@for cell in $(LAYOUT_CELLS); do $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

test: setup
	$(PYTHON) -m pytest -q tests

# run every configuration whole and stop on FAIL or ERROR
# On eight cores or more the drawn blocks' configurations run beside the whole circuit's, with
# nine workers, so each of the whole circuit's three faults gets one worker a corner. On fewer
# cores the whole circuit takes a worker a core, and the drawn blocks run one after another beside
# it with one worker, to fill the core that their single-threaded DRC and LVS leave idle. Nine
# workers for every configuration on two cores once stretched a 6-minute stability run past
# signoff's wall-time limit.
CORES := $(shell nproc 2>/dev/null || echo 2)
FEW_CORES := $(filter 1 2 3 4 5 6 7,$(CORES))
MAIN_CONFIG := signoff/sieldo.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(SIGNOFF_CONFIGS))
SIGNOFF_JOBS ?= $(if $(FEW_CORES),$(CORES),9)
BLOCK_JOBS ?= $(if $(FEW_CORES),1,$(SIGNOFF_JOBS))
SIGNOFF_TOGETHER ?= $(if $(FEW_CORES),no,yes)
signoff: setup layout
	@mkdir -p build; echo "== $(CORES) cores, $(SIGNOFF_JOBS) workers for the whole circuit, $(BLOCK_JOBS) for each drawn block, blocks together: $(SIGNOFF_TOGETHER)"; \
	start=$$(date +%s); \
	run() { name=$$(basename $$1 .toml); rm -f build/signoff-$$name.log build/signoff-$$name.rc; \
	  echo "== signoff run $$1 started at $$(( $$(date +%s) - start )) s"; \
	  signoff run -j $$2 $$1 > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc; \
	  echo "== signoff run $$1 ended at $$(( $$(date +%s) - start )) s"; }; \
	run $(MAIN_CONFIG) $(SIGNOFF_JOBS) & \
	for config in $(BLOCK_CONFIGS); do \
	  if [ "$(SIGNOFF_TOGETHER)" = yes ]; then run $$config $(BLOCK_JOBS) & else run $$config $(BLOCK_JOBS); fi; \
	done; wait; status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  code=$$(cat build/signoff-$$name.rc 2>/dev/null || echo "no code"); \
	  [ "$$code" = 0 ] || { echo "signoff run $$config exited with $$code"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# list the devices over their rating at fast_hot with the kit's SWSOA switch on
soa:
	signoff sim signoff/sieldo.toml soa --corner fast_hot --out build/soa
	$(PYTHON) benches/soa_list.py build/soa/spec/soa/fast_hot/run.log 3.6 | tee build/soa/devices.txt

# design-review benches on the schematic at every corner, logs in build/review
REVIEW_CORNERS := typical slow_cold fast_hot
review:
	@mkdir -p build/review; for bench in amp_gm selector no_bias late_inputs; do for corner in $(REVIEW_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim signoff/sieldo.toml $$bench --corner $$corner --schematic --out build/review/$$bench.$$corner \
	    > build/review/$$bench.$$corner.log 2>&1 || exit 1; grep "^$$bench " build/review/$$bench.$$corner.log; \
	done; done
	@for corner in $(REVIEW_CORNERS); do echo "== amp_headroom $$corner, VIN 1.6 V"; \
	  signoff sim signoff/sieldo.toml amp_headroom --corner $$corner --schematic --at vdd=1.6 \
	    --out build/review/amp_headroom.$$corner > build/review/amp_headroom.$$corner.log 2>&1 || exit 1; \
	  grep "^amp_headroom " build/review/amp_headroom.$$corner.log; done

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst
crossings: layout
	$(PYTHON) crossings/report.py

# the trim procedure on mismatch samples at typical, written to doc/mismatch.rst
# Each run keeps its own folder, and a failed sample stays in the listing as a miss.
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS ?= 8
mismatch: mismatch_trimmed mismatch_model
	@$(MAKE) --no-print-directory mismatch_report

# write the listing from the runs already in build/mismatch
mismatch_report:
	$(PYTHON) mismatch/report.py build/mismatch $(MISMATCH_SAMPLES) > doc/mismatch.rst.new \
	  || { rm -f doc/mismatch.rst.new; exit 1; }
	mv doc/mismatch.rst.new doc/mismatch.rst

# trimmed runs from the sign-off configuration, whose mismatch row has samples; the model from
# mismatch/mismatch.toml, which gives the model bench the same seeds
MISMATCH_CONFIG_trimmed := signoff/sieldo.toml
MISMATCH_CONFIG_model := mismatch/mismatch.toml
mismatch_trimmed mismatch_model: mismatch_%: layout
	@mkdir -p build/mismatch; rm -rf build/mismatch/$*
	@{ git rev-parse HEAD; git status --porcelain --untracked-files=no | sed 's/^/changed: /'; } > build/mismatch/$*.commit
	@echo "== signoff sim $(MISMATCH_CONFIG_$*) $* at typical, $(MISMATCH_SAMPLES) samples"
	signoff sim $(MISMATCH_CONFIG_$*) $* --corner typical --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out build/mismatch/$* > build/mismatch/$*.log 2>&1; echo $$? > build/mismatch/$*.rc
	@tail -n 3 build/mismatch/$*.log

# the trimmed rows over the dense VIN and load sweep, with the gap to the sign-off sweep's points
# About 10,000 CPU seconds: 66 runs of 160 s each.
DENSE_JOBS ?= 8
trimmed_dense: layout
	@mkdir -p build; rm -rf build/trimmed_dense
	TRIMMED_SWEEP=dense signoff sim signoff/sieldo.toml trimmed --samples 30 -j $(DENSE_JOBS) \
	  --out build/trimmed_dense > build/trimmed_dense.log 2>&1 || { tail -n 5 build/trimmed_dense.log; exit 1; }
	@$(PYTHON) benches/sweep_density.py build/trimmed_dense/spec/trimmed > build/trimmed_dense.txt; \
	  status=$$?; cat build/trimmed_dense.txt; exit $$status

# the datasheet's typical curves from their own runs at typical, written to doc/plot_*.png
plots: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q matplotlib
	$(PYTHON) doc/plots.py

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
