PYTHON ?= python3
VENV := build/venv
SIGNOFF := signoff
CONFIG := signoff/natrail.toml
JOBS ?= 4

.PHONY: all venv tables sizes typical test pytest layout signoff shutdown disable delay crossings plots model records substrate loop_capacitance clean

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
typical: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) system efficiency --corner tt --out build/typical

pytest: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m pytest -q tests

# natrail_core's GDS into build/gds and its figures, then Magic's extraction with the primary merged
layout: venv
	$(VENV)/bin/python tools/draw_core.py
	$(SIGNOFF) extract -D merged= signoff/natrail_core.toml natrail_core
	$(VENV)/bin/python tools/merge_extracted.py build/extracted/natrail_core.spice build/extracted/natrail_core_merged.spice

signoff: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $(CONFIG)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run signoff/natrail_core.toml

test: pytest signoff

# en falling at 15 mA and right after the step back, at every corner
shutdown: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) shutdown --corner tt,ss_cold,ff_hot --at shutdown_case=0,1 -j $(JOBS) --out build/shutdown

# ripple at 15 mA with the substrate link between the grounds at 10 ohm, at the netlist's 500 ohm and open,
# at tt in range 0 and at ss_cold in range 1
substrate: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) ripple --corner tt --at range_sel=0 --at substrate_ohm=10,500,1e9 -j $(JOBS) --out build/substrate/tt
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) ripple --corner ss_cold --at range_sel=1 --at substrate_ohm=10,500,1e9 -j $(JOBS) --out build/substrate/ss_cold

# the linear loop's phase margin with 50, 100 and 200 pF outside, at every corner
loop_capacitance: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) loop --corner tt,ss_cold,ff_hot --at iload=0,15m --at cext=50p,100p,200p -j $(JOBS) --out build/loop_capacitance

# the disabled rail shorted on the die and under a resistive load, at every corner
disable: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) disable --corner tt,ss_cold,ff_hot --at disable_case=1,2 -j $(JOBS) --out build/disable

# the sensing chain's own delay, with the feed-forward out, in both ranges at every corner
delay: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) delay --corner tt,ss_cold,ff_hot --at range_sel=0,1 --out build/delay

# behavioural model for ngspice
# OpenVAF would tune the code for this host's processor, so it is told to target a generic one.
model: build/model/natrail.osdi

build/model/natrail.osdi: model/natrail.va
	mkdir -p build/model
	openvaf --target_cpu generic model/natrail.va -o $@

# efficiency and ripple against load in both ranges, and line regulation, from the model at tt
# The model bench runs at each supply, so that the model takes its set point there.
records: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=1.65,1.8,1.95 -j 2 --out build/model_records/model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim $(CONFIG) efficiency --corner tt --at iload=3m -j 2 --out build/model_records/transistors
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 tools/model_records.py --model build/model_records/model --transistors build/model_records/transistors | tee build/model_records/records.txt

# each block's shortest bench at the crossings of supply, temperature and process, outside CI
crossings: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 tools/crossings.py -j $(JOBS)

# plots for the datasheet, from the last sign-off run
plots: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 tools/plot_waves.py --run build/signoff/natrail --out doc/plots
	$(VENV)/bin/python tools/draw_core.py --png doc/plots/core_layout.png

clean:
	rm -rf build
