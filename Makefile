PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCH ?= converter
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff sim pending lock

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config -j $(JOBS)"; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

sim:
	signoff sim signoff/gaspath.toml $(BENCH) --corner $(CORNER) --samples 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock
