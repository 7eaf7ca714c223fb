PYTHON_VERSION ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PACKAGES := numpy scipy numba scikit-rf pytest cocotb gdstk matplotlib

.PHONY: setup lane check test signoff tables plots clean

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

# TYPICAL LANE
lane: setup
	signoff sim signoff/latrel.toml lane --corner tt

# TESTS AND SIGN-OFF
check: test signoff

test: setup
	$(PY) -m pytest -q tests

signoff: setup
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/latrel.toml

# GENERATED FILES
tables: setup
	$(PY) tools/sizing_tables.py

plots: setup
	$(PY) tools/plot_channel.py

clean:
	rm -rf build
