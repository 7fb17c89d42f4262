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

# gp_decap's capacitance and series resistance at 1.5 GHz from its schematic at each corner
# (name, process section, temperature, supply), outside CI
DECAP_CORNERS := tt,tt,27,1.8 ss_cold,ss,-20,1.7 ff_hot,ff,85,1.9

.PHONY: decap
decap:
	@mkdir -p build/decap; status=0; \
	for corner in $(DECAP_CORNERS); do \
		set -- $$(echo $$corner | tr , ' '); \
		sed -e "s|@PDK_ROOT@|$$PDK_ROOT|; s|@PROCESS@|$$2|; s|@TEMP@|$$3|; s|@VDD@|$$4|" layout/decap.sp > build/decap/$$1.sp; \
		(cd build/decap && ngspice -b $$1.sp > $$1.log 2>&1) || status=1; \
		figures=$$(grep -E "^(c_pf|esr_model_ohm|esr_channel_ohm) = [-+0-9.e]+$$" build/decap/$$1.log); \
		echo "$$1:" $$figures; \
		[ $$(echo "$$figures" | grep -c =) -eq 3 ] || { echo "decap: $$1 printed no figures, see build/decap/$$1.log"; status=1; }; \
	done; exit $$status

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
	@command="signoff sim crossings/gaspath.toml phases noise --corner ss_cold,ss_cold_high_supply,ss_hot,ss_hot_high_supply,ff_cold_low_supply,ff_cold,ff_hot_low_supply,ff_hot,ss_cold_passives_low,ff_hot_passives_high --samples 32 -j $(JOBS) --out build/crossings"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) crossings/table.py build/crossings doc/crossings.rst --command "$$command" || exit 1; \
	exit $$status

# random width budget of input phase 0 by device, outside CI. The gate-offset runs at each corner stand
# beside the phases bench's mismatch samples at the slow ones, and tt gives the power for the figure of
# merit. The table is written even when a run misses
CONTRIBUTION_CORNERS := ss_cold,ss_hot,tt
CONTRIBUTION_SAMPLED := ss_cold,ss_hot
CONTRIBUTION_SAMPLES := 16

.PHONY: contributions
contributions:
	@budget="signoff sim crossings/gaspath.toml contributions --corner $(CONTRIBUTION_CORNERS) --samples 0 -j 3 --out build/contributions/budget"; \
	samples="signoff sim crossings/gaspath.toml phases --corner $(CONTRIBUTION_SAMPLED) --samples $(CONTRIBUTION_SAMPLES) -j 3 --out build/contributions/samples"; \
	echo "$$budget"; status=0; $$budget || status=$$?; \
	echo "$$samples"; $$samples || status=$$?; \
	$(PYTHON) -m sweeps.contributions_table build/contributions doc/tables/contributions.csv \
		--corners $(CONTRIBUTION_CORNERS) --sampled $(CONTRIBUTION_SAMPLED) --samples $(CONTRIBUTION_SAMPLES) \
		--power tt --command "$$budget; $$samples" || exit 1; \
	exit $$status

# transistor sweeps for the committed tables in doc/tables, outside CI. Each table is written even
# when a corner misses, and the target then fails with the simulator's status
SWEEP_CORNERS := ss_cold,ff_hot

.PHONY: sweep-compression sweep-spectrum plots
sweep-compression:
	@command="signoff sim signoff/gaspath.toml compression --corner $(SWEEP_CORNERS) --samples 0 -j 2 --out build/sweeps/compression"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) -m sweeps.compression_table build/sweeps/compression doc/tables/compression.csv \
		--corners $(SWEEP_CORNERS) --command "$$command" || exit 1; \
	exit $$status

sweep-spectrum:
	@command="signoff sim signoff/gaspath.toml converter --corner tt --samples 0 --out build/sweeps/spectrum"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) -m sweeps.spectrum_table build/sweeps/spectrum doc/tables/spectrum_tt.csv --command "$$command" || exit 1; \
	exit $$status

# the model's sweeps take each corner's parameters from a run of the model bench, with transistor
# points from sweeps/skew.sp at tt beside them
MODEL_RUN := signoff sim signoff/gaspath.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/sweeps/model

.PHONY: sweep-fin sweep-width
sweep-fin:
	@points="signoff sim sweeps/gaspath.toml skew --corner tt --at fin=1.425e9,1.45e9,1.475e9 -j 3 --out build/sweeps/fin"; \
	echo "$(MODEL_RUN)"; status=0; $(MODEL_RUN) || status=$$?; \
	echo "$$points"; $$points || status=$$?; \
	$(PYTHON) -m sweeps.model_sweeps fin build/sweeps/model build/sweeps/fin doc/tables/fin.csv \
		--command "$(MODEL_RUN); $$points" || exit 1; \
	exit $$status

sweep-width:
	@points="signoff sim sweeps/gaspath.toml skew --corner tt --at delta=0,0.005,0.01,0.02 --at four=0,1 -j 4 --out build/sweeps/width"; \
	echo "$(MODEL_RUN)"; status=0; $(MODEL_RUN) || status=$$?; \
	echo "$$points"; $$points || status=$$?; \
	$(PYTHON) -m sweeps.model_sweeps width build/sweeps/model build/sweeps/width doc/tables/width.csv \
		doc/tables/dissymmetry_tones.csv --command "$(MODEL_RUN); $$points" || exit 1; \
	exit $$status

plots:
	$(PYTHON) -m sweeps.plots doc/tables doc/plots

# the two-tone intercept and the pins at the three corners, on transistors, outside CI
CHARACTERISATION_CORNERS := tt,ss_cold,ff_hot
IIP3_LEVELS := -20,-14

.PHONY: sweep-iip3 sweep-pins
sweep-iip3:
	@command="signoff sim sweeps/gaspath.toml twotone --corner $(CHARACTERISATION_CORNERS) --at level=$(IIP3_LEVELS) -j 2 --out build/sweeps/iip3"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) -m sweeps.iip3_table build/sweeps/iip3 doc/tables/iip3.csv --corners $(CHARACTERISATION_CORNERS) \
		--levels=$(IIP3_LEVELS) --command "$$command" || exit 1; \
	exit $$status

sweep-pins:
	@command="signoff sim sweeps/gaspath.toml pins --corner $(CHARACTERISATION_CORNERS) -j 2 --out build/sweeps/pins"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	$(PYTHON) -m sweeps.pins_table build/sweeps/pins doc/tables/pins.csv --corners $(CHARACTERISATION_CORNERS) \
		--command "$$command" || exit 1; \
	exit $$status
