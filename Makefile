# Build, tests and sign-off of the iq_downmixer IP.

PYTHON ?= .venv/bin/python
CONFIG := signoff/iq_downmixer.toml

.PHONY: all venv tables test irr-tt signoff pending clean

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

irr-tt: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) irr --corner tt

signoff: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
