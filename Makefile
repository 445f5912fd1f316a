# Build, tests and sign-off of the iq_downmixer IP.

PYTHON ?= .venv/bin/python
# the Python that carries KLayout's module, for the kit's PCells and the rule script
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/iq_downmixer.toml

.PHONY: all venv tables test irr-tt signoff crossings mismatch-split pending clean gds pex rules layout-plot plots

all: tables test

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) -m polyphase.tables --out build/tables

test: venv
	$(PYTHON) -m pytest -q tests

irr-tt: venv pex
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) irr --corner tt

signoff: venv pex
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/lo_core.toml

# One-time runs of the block benches at the crossings that the sign-off
# corners leave out; read each log and record the figures in doc/crossings.rst.
CROSSINGS := ff_cold ss_hot_high_vdd ff_hot_low_vdd ss_cold_high_rc ss_hot_low_rc ff_hot_high_rc
CROSSING_BENCHES := ppf2 loop buffer core mixer phase

crossings: venv
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml $$bench \
	      --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1; \
	    cat build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log \
	      > build/crossings/$$bench.$$corner.run.log; \
	  done; \
	done

# The drawn LO core; KLayout's Python exports the kit's PCells and runs
# the rule script and the picture.
gds: venv
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/lo_core.py

# The netlist that both configurations sign off (their extracted key):
# Magic's extraction as signoff extract writes it, with each drawn
# transistor's fingers joined into the schematic's device.
pex: gds
	signoff extract signoff/lo_core.toml lo_core -D pex=""
	$(PYTHON) layout/join_fingers.py build/extracted/lo_core.spice ip/lo_core.sp build/pex/lo_core.spice

# Under signoff the rule script also checks that the netlist signed off is
# this layout's.
rules:
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/lo_core.gds $(if $(SIGNOFF_NETLIST),--netlist $(SIGNOFF_NETLIST))

layout-plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/lo_core.gds doc/plots/lo_core_layout.png

# The datasheet's tables and plots, from the run folders of both
# configurations; RUN_NAME names the run in the datasheet, for example
# make plots RUN_NAME="CI run of commit abc1234".
RUN ?= build/signoff/iq_downmixer
CORE_RUN ?= build/signoff/lo_core
RUN_NAME ?=

plots: venv
	$(PYTHON) -m polyphase.plots $(RUN) --core-run $(CORE_RUN) --run-name "$(RUN_NAME)"

# One-time attribution of the core's quadrature spread to its device groups:
# 20 mismatch samples of the core bench at tt for each group alone, on copies
# under build/; writes split.md and split.csv there. CI does not run it.
mismatch-split: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) -m polyphase.split --out build/signoff/mismatch-split -j 4

pending:
	@cat signoff/pending

clean:
	rm -rf build
