# SENBAL
SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
OPENVAF ?= openvaf
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RUNS ?= build/signoff

.PHONY: function review layout plot wiring model fit blocker linearity datasheet crossings followers-units estimates test pytest signoff lock clean

# Run the whole circuit at typical, high range
function:
	$(SIGNOFF) sim signoff/senbal.toml function --corner tt

# Run the design-review records: the operating-point table at every corner,
# and the whole circuit with the range pin left open
review:
	$(SIGNOFF) sim signoff/dc.toml op --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --out build/review/op
	$(SIGNOFF) sim signoff/senbal.toml function --corner tt,slow_cold --at range_open=1 --out build/review/range_open

# Draw the core in Magic and write build/layout/senbal_core.gds
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# Redraw the layout plot of the documents
plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/senbal_core.gds doc/core_layout.png

# Print the wiring capacitance of the core nets from the extracted core of a core run
WIRING_RUN ?= build/signoff/core
wiring:
	$(PYTHON) -m measure.wiring $(WIRING_RUN)

# Draw the datasheet curves and write its table from the sign-off runs
# RUNS may list several folders, and each configuration's run is taken from the first that holds it.
datasheet:
	$(PYTHON) -m measure.datasheet --runs $(RUNS) --out doc --readme README.md

# Compile the behavioural model
model: build/model/senbal.osdi

build/model/senbal.osdi: model/senbal.va
	@mkdir -p build/model
	$(OPENVAF) model/senbal.va -o $@

# Fit the model at every corner for the model records
FIT := build/model_fit
FIT_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
FIT_CARDS := $(foreach corner,$(FIT_CORNERS),$(FIT)/spec/model/$(corner)/model.spice)
comma := ,
empty :=
space := $(empty) $(empty)

fit: $(FIT_CARDS)

$(FIT_CARDS) &: build/model/senbal.osdi
	$(MAKE) layout
	$(SIGNOFF) sim signoff/senbal.toml model --corner $(subst $(space),$(comma),$(FIT_CORNERS)) -j 2 --out $(FIT)

# Run the fitted model beside two blockers, then in the linearity sweep, and record both in the documents
blocker: model $(FIT_CARDS)
	$(PYTHON) -m measure.blocker --fit $(FIT) --out build/blocker -j 3; status=$$?; \
	$(PYTHON) -m measure.modeldoc --out doc/model_records.rst build/blocker build/linearity; exit $$status

linearity: model $(FIT_CARDS)
	$(PYTHON) -m measure.linearity --fit $(FIT) --out build/linearity -j 3; status=$$?; \
	$(PYTHON) -m measure.modeldoc --out doc/model_records.rst build/blocker build/linearity; exit $$status

# Run the unit tests beside every sign-off configuration
# The pytest cases take one core for about 3 minutes, so they run while the sign-off runs
# and their log is printed after it; either failing fails the target.
test:
	@mkdir -p build
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & pytest=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$pytest; pytest_status=$$?; \
	echo "make: pytest -q tests"; cat build/pytest.log; \
	if [ $$pytest_status -ne 0 ]; then echo "make: pytest failed"; status=1; fi; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		echo "make: $$config took $$(( $$(date +%s) - start )) s wall"; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "make: $$config ended with '$$verdict'"; status=1 ;; \
		esac; \
	done; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Refresh the copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Run the shortest benches at the crossings of the corner ranges
crossings:
	$(SIGNOFF) sim signoff/crossings/crossings.toml op sparam startup --schematic --samples 0 -j 4 --out build/crossings
	$(SIGNOFF) sim signoff/crossings/crossings.toml psrr --samples 0 -j 3 --out build/crossings_psrr

# Run the schematic with the wire-load estimates of the core nets at every corner
ESTIMATES := build/estimates
ESTIMATE_CORNERS := tt,slow_hot,slow_cold,fast_cold,fast_hot

estimates:
	rm -rf $(ESTIMATES) && mkdir -p $(ESTIMATES)
	cp -r benches circuits $(ESTIMATES)/
	cat benches/estimates.spice >> $(ESTIMATES)/benches/env.spice
	$(SIGNOFF) sim signoff/records/estimates.toml sparam noise psrr iip3 stability startup function --schematic --corner $(ESTIMATE_CORNERS) -j 4 --out $(ESTIMATES)/runs

# Compare the follower and sink currents with the followers written unit by unit
followers-units:
	$(PYTHON) -m measure.units circuits/followers.spice --out build/records/followers_units.spice
	$(SIGNOFF) sim signoff/records/followers_units.toml followers_units --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 5 --out build/followers_units
