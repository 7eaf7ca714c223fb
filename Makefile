PYTHON_VERSION ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PACKAGES := numpy scipy numba scikit-rf pytest cocotb gdstk matplotlib

.PHONY: setup lane check test signoff gds extracted summer_tap_netlist margins bathtub reach lane_1g6_corners lane_tap_corners lane_skews routes tables plots layout_plot clean

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

# TYPICAL LANE
lane: extracted
	signoff sim signoff/latrel.toml lane --corner tt

# TESTS AND SIGN-OFF
# The tests run beside signoff, and their report is printed when they end.
check: extracted
	( $(PY) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status; cat build/pytest.log ) & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; test $$status -eq 0 -a "$$(cat build/pytest.status)" = 0

test: setup
	$(PY) -m pytest -q tests

# The drawn blocks' runs are short, so they go beside the lane's one after the other and their reports follow.
signoff: extracted
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	( signoff run signoff/slicer_bank.toml > build/slicer_bank_signoff.log 2>&1; bank=$$?; \
	  signoff run signoff/summer_tap.toml > build/summer_tap_signoff.log 2>&1; summer=$$?; \
	  test $$bank -eq 0 -a $$summer -eq 0 ) & drawn=$$!; \
	signoff run signoff/latrel.toml; lane=$$?; \
	wait $$drawn; blocks=$$?; cat build/slicer_bank_signoff.log build/summer_tap_signoff.log; \
	test $$lane -eq 0 -a $$blocks -eq 0

# DRAWN BLOCKS
gds: setup
	$(PY) layout/slicer_bank.py build/gds/slicer_bank.gds
	$(PY) layout/summer_tap.py build/gds/summer_tap.gds

extracted: gds
	signoff extract layout/extract.toml slicer_bank
	$(PY) tools/merge_devices.py build/extracted/slicer_bank.spice build/extracted/slicer_bank_merged.spice
	$(MAKE) --no-print-directory summer_tap_netlist

# The tap DAC faults rebuild the drawn summer in their copy of the project with this target.
summer_tap_netlist:
	$(PY) layout/summer_tap.py build/gds/summer_tap.gds
	signoff extract layout/summer_tap_extract.toml summer_tap
	$(PY) tools/merge_devices.py build/extracted/summer_tap.spice build/extracted/summer_tap_merged.spice

# SWEEPS OUTSIDE CI
margins: setup
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim sweeps/latrel_sweeps.toml digital_margin --corner $$corner || exit 1; \
	done

# One corner at a time, because each run of the bench starts three ngspice processes.
bathtub: extracted
	signoff sim sweeps/latrel_sweeps.toml bathtub --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1
	$(PY) tools/plot_bathtub.py

# Dominant-tap reach of every route on the model, recorded in the datasheet. Each corner's run keeps up
# to three ngspice or Icarus processes busy, so two corners run at once.
reach: extracted
	signoff sim sweeps/latrel_sweeps.toml reach --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/reach
	$(PY) tools/plot_reach.py --commit $$(git rev-parse --short HEAD)

# The 1.6 GBd lane at every corner, recorded in the lane notes. The lane bench runs up to three
# ngspice processes at a time, so two corners run at once.
lane_1g6_corners: extracted
	signoff sim signoff/latrel.toml lane_1g6 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/lane_1g6_corners

# Loss and crosstalk of the longer routes, recorded in the channel notes. The channel has no process
# corner, so the bench runs outside signoff, three routes at a time.
routes: setup
	$(PY) benches/routes.py

# The dominant-tap lane at every corner, recorded in the lane notes, two corners at a time as above.
lane_tap_corners: extracted
	signoff sim signoff/latrel.toml lane_tap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/lane_tap_corners

# The lane at one aggressor skew pair instead of the worst one, recorded in the lane notes
SKEWS ?= 350,225
lane_skews: extracted
	signoff sim sweeps/lane_skews.toml lane -D skews=$(SKEWS) --corner tt --out build/lane_skews

# GENERATED FILES
tables: setup
	$(PY) tools/sizing_tables.py

plots: setup
	$(PY) tools/plot_channel.py

# KLayout's Python draws the layout plot
layout_plot: gds
	$(PYTHON_EXE) tools/plot_layout.py

clean:
	rm -rf build
