PYTHON ?= python3
VENV := build/venv
SIGNOFF := signoff
CONFIG := signoff/natrail.toml

.PHONY: all venv tables sizes typical test pytest signoff shutdown delay plots clean

all: test

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

tables: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 tools/sweep_tables.py

sizes: tables
	for script in tools/size_*.py; do PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 $$script || exit 1; done

# whole circuit at tt: mean output, switching frequency in both ranges, inductor share, efficiency
typical: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) system efficiency --corner tt --out build/typical

pytest: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m pytest -q tests

signoff: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $(CONFIG)

test: pytest signoff

# en falling at 15 mA and right after the step back, at tt
shutdown: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) shutdown --corner tt --at shutdown_case=0,1 --out build/shutdown

# the sensing chain's own delay, with the feed-forward out, in both ranges at every corner
delay: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) delay --corner tt,ss_cold,ff_hot --at range_sel=0,1 --out build/delay

# plots for the datasheet, from the last sign-off run
plots: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 tools/plot_waves.py --run build/signoff/natrail --out doc/plots

clean:
	rm -rf build
