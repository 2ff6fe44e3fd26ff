# ---------------------------------------------------------------------------
# Makefile : Figlin set-up, benches and tests
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

# klayout.db comes with the tool set's Python where PYTHON_EXE is set, and
# otherwise from the pip package klayout.
LAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

.PHONY: setup layout layout-png sine sine-long crossings test pytest signoff bench pending clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -e .
	$(if $(PYTHON_EXE),,$(PYTHON) -m pip install --quiet --disable-pip-version-check klayout)

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
layout: build/gds/figlin_int1.gds

build/gds/figlin_int1.gds: layout/figlin_int1.py
	$(LAYOUT_PYTHON) layout/figlin_int1.py $@

layout-png:
	$(LAYOUT_PYTHON) layout/figlin_int1.py build/gds/figlin_int1.gds --png doc/figlin_int1_layout.png

# ---------------------------------------------------------------------------
# Main job: the whole modulator at tt with a -12 dBFS sine
# ---------------------------------------------------------------------------
sine: setup layout
	signoff sim signoff/figlin.toml sine --corner tt --out build/sine
	$(PYTHON) benches/sine_post.py build/sine/spec/sine/tt --vdd 1.8 --plot doc/sine_spectrum.png

# The same sine over 8192 clocks, about 100 minutes of one core
# The spectrum is drawn whether the row is met or not, and the target then
# fails with the simulation's status.
sine-long: setup layout
	status=0; \
	signoff sim signoff/figlin.toml sine --corner tt --at clocks=8192 --out build/sine-long || status=$$?; \
	$(PYTHON) benches/sine_post.py build/sine-long/spec/sine/tt_clocks_8192.0 --vdd 1.8 --clocks 8192 --plot doc/sine_long_spectrum.png; \
	exit $$status

# One bench at one corner while designing: make bench BENCH=hd3 CORNER=tt
bench: setup layout
	signoff sim signoff/figlin.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------------------
# Tests: measurement scripts, then the whole sign-off of each configuration
# ---------------------------------------------------------------------------
test: setup pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

# The configurations run side by side, because the modulator's single sine
# transient leaves most cores idle for its last twenty minutes.
signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, log in build/signoff-$$name.log"; \
	    ( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/signoff-$$name.log; \
	    last=$$(tail -n 1 build/signoff-$$name.log); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	    [ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Crossings of the specified ranges, outside CI
# ---------------------------------------------------------------------------
CROSSINGS := ff_1v7_lowrc,ff_1v7_highrc,ff_hot_highrc

crossings: setup layout
	signoff sim signoff/crossings/crossings.toml noise stability startup comparator current hd3 hd3_floor \
	    --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/nominal
	signoff sim signoff/crossings/crossings.toml offset comparator_offset stability \
	    --corner $(CROSSINGS) -j 2 --out build/crossings/mismatch
