PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCH ?= converter
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test layout picture signoff sim pending lock

check: test layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Magic's extraction gives every finger its own device, which makes each bench several times
# slower; the netlists that the benches simulate have the parallel fingers merged
DRAWN := gp_phase_gen gp_input_core

layout:
	$(PYTHON) layout/gp_input_core.py
	@for cell in $(DRAWN); do \
		signoff extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) -m gaspath.fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the committed picture of the core, drawn from the GDS that layout writes
picture: layout
	$(PYTHON) layout/picture.py build/gds/gp_input_core.gds doc/gp_input_core.png 800

sim: layout
	signoff sim signoff/gaspath.toml $(BENCH) --corner $(CORNER) --samples 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# crossings of process, supply and temperature, outside CI; without --corner the mismatch
# samples run at the first corner alone. The table is written even when a crossing misses
.PHONY: crossings
crossings:
	@command="signoff sim crossings/gaspath.toml phases noise --corner ss_hot,ff_hot_low_supply,ff_cold,ss_cold_passives_low,ff_hot_passives_high --samples 32 -j $(JOBS) --out build/crossings"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) crossings/table.py build/crossings doc/crossings.rst --command "$$command" || exit 1; \
	exit $$status
