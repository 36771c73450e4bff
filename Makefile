PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CONFIG ?= configs/default.toml

.PHONY: setup run test pending signoff histogram steps plots counter library extracted hdll sample release clean

$(BIN)/odring: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

setup: $(BIN)/odring

run: setup
	$(BIN)/odring --jobs $(JOBS) run --config $(CONFIG)

test: setup
	$(BIN)/python -m pytest -q -n $(JOBS) --dist loadgroup tests

pending: setup
	$(BIN)/odring pending

signoff: setup
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/hd_plain.toml
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/hd_plain_corners.toml
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/hd_extracted.toml
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/hd_extracted_corners.toml
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/hdll_plain.toml

histogram: setup
	$(BIN)/odring histogram
	$(BIN)/odring histogram --config hd_extracted --view extracted
	$(BIN)/odring histogram --config hd_extracted_corners --view extracted --corner tt_100C_1v80
	$(BIN)/odring histogram --config hdll_plain --view hdll

steps: setup
	$(BIN)/odring step-check
	$(BIN)/odring step-check --config configs/hdll.toml

# the whole build, every arc refined afresh; its library becomes the committed sample
library: run
	cp build/lib/plain/*.lib liberty/plain/

# the extracted view of dlxtp_1 and dlclkp_1 at every use case
extracted: setup
	$(BIN)/odring --jobs $(JOBS) run --config configs/extracted.toml
	mkdir -p liberty/extracted
	cp build/lib/extracted/*.lib liberty/extracted/

# the hdll twins at the nominal point, every cell refined afresh
hdll: setup
	$(BIN)/odring --jobs $(JOBS) run --config configs/hdll.toml
	mkdir -p liberty/hdll
	cp build/lib/hdll/tt_025C_1v80.lib liberty/hdll/

# the CI samples' own nominal libraries, which signoff/hd_plain_sample.toml and signoff/hdll_plain_sample.toml hold
# CI's builds to
sample: setup
	$(BIN)/odring --jobs $(JOBS) run --config configs/ci.toml
	cp build/lib/plain/tt_025C_1v80.lib liberty/plain/sample/
	$(BIN)/odring --jobs $(JOBS) run --config configs/ci_hdll.toml
	mkdir -p liberty/hdll/sample
	cp build/lib/hdll/tt_025C_1v80.lib liberty/hdll/sample/

# every arc's delay into build/plots, and the clock gate's slow-ramp transition entry into doc/figures
plots: setup
	$(BIN)/odring plot --config $(CONFIG)
	$(BIN)/odring plot --config $(CONFIG) --entry "dlclkp_1/CLK->GCLK:fall_transition:1.5:0.0005" \
		--output doc/figures/dlclkp_1_CLK-GCLK_fall_transition_1.5_0.0005.png

# the counter, or the smaller design each library holds, on every committed library
counter: setup
	$(BIN)/odring --jobs $(JOBS) counter $(foreach library,$(wildcard liberty/*/*.lib),--lib $(library)) --output reports/counter.md

release: library extracted hdll steps signoff histogram plots counter
	PATH="$(CURDIR)/$(BIN):$$PATH" $(BIN)/odring bench-share
	$(BIN)/odring twins

clean:
	rm -rf build
