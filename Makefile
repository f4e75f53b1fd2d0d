# sibvref make targets

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup test signoff layout netlists check-netlists gmid sweeps crossings yield screen plots clean

all: test

# Install what the tests and the sign-off need
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff iverilog vvp openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; \
	done
	@test -f "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" || \
	  { echo "setup: the sky130A kit is missing under PDK_ROOT"; exit 1; }

# Unit tests of the measurement code, and the generated netlists against their scripts
test: setup check-netlists
	$(PYTHON) -m pytest -q tests

# Draw the core and its leaves (GDS under build/layout, never committed)
layout: setup
	$(PYTHON) layout/sibvref_core.py --picture

# Every sign-off configuration, whole
signoff: setup check-netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; signoff run $$config || status=1; \
	done; exit $$status

# Write the regular netlists again
netlists:
	$(PYTHON) ip/make_resistors.py
	$(PYTHON) ip/make_switches.py ip
	$(PYTHON) benches/review/make_margins.py

# Fail where a committed netlist differs from what its script writes
check-netlists:
	@mkdir -p build/netlists
	@$(PYTHON) ip/make_resistors.py --out build/netlists/sibvref_resistors.spice >/dev/null
	@$(PYTHON) ip/make_switches.py build/netlists >/dev/null
	@$(PYTHON) benches/review/make_margins.py --out build/netlists/margins.sp >/dev/null
	@cmp -s benches/review/margins.sp build/netlists/margins.sp || \
	  { echo "check-netlists: benches/review/margins.sp differs from its generator"; exit 1; }
	@for cell in sibvref_resistors sibvref_trim sibvref_tpmux; do \
	  cmp -s ip/$$cell.spice build/netlists/$$cell.spice || \
	    { echo "check-netlists: ip/$$cell.spice differs from its generator"; exit 1; }; \
	done
	@echo "check-netlists: generated netlists match their scripts"

# gm/ID tables of the MOSFETs used, at the three corners
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

# Runs outside CI: the design-review sweeps (results in doc/design_review.rst)
SIM := signoff sim signoff/sibvref.toml
sweeps: setup layout
	@mkdir -p build/sweeps
	for corner in tt ss ff; do \
	  $(SIM) review_forced_vg --corner $$corner --at temp=-40,27,125 --out build/sweeps/forced_vg_$$corner; \
	done 2>&1 | tee build/sweeps/forced_vg.log
	{ $(SIM) review_margins --corner ss --schematic --out build/sweeps/margins_ss; \
	  $(SIM) review_margins --corner ss --schematic --at temp=125 --out build/sweeps/margins_ss_hot; \
	  $(SIM) review_margins --corner ff --schematic --out build/sweeps/margins_ff; \
	  $(SIM) review_margins --corner ff --schematic --at vdd=1.62 --out build/sweeps/margins_ff_low; \
	  $(SIM) review_margins --corner ff --schematic --at vdd=1.62 --at temp=-40 --out build/sweeps/margins_ff_cold; \
	  $(SIM) review_margins --corner fs --schematic --out build/sweeps/margins_fs; \
	  $(SIM) review_margins --corner sf --schematic --out build/sweeps/margins_sf; \
	} 2>&1 | tee build/sweeps/margins.log
	$(SIM) review_mirror_ratio --corner ss --schematic --at temp=-40,27,125 --out build/sweeps/mirror_ratio 2>&1 | tee build/sweeps/mirror_ratio.log
	$(SIM) review_mismatch --corner tt --schematic --samples 30 --at temp=-40,27,125 --out build/sweeps/mismatch 2>&1 | tee build/sweeps/mismatch.log
	for corner in ss ff fs; do \
	  $(SIM) review_loop_current --corner $$corner --at vos=0.03,0.015,0,-0.04,-0.08,-0.12 --out build/sweeps/loop_current_$$corner; \
	done 2>&1 | tee build/sweeps/loop_current.log
	for corner in tt ss ff fs sf; do \
	  $(SIM) review_pulldown --corner $$corner --schematic --out build/sweeps/pulldown_$$corner; \
	done 2>&1 | tee build/sweeps/pulldown.log
	$(SIM) review_startup_release --corner tt,ss,ff,fs,sf --at vdd=1.62,1.98 --at temp=-40,27,125 \
	  --out build/sweeps/startup_release 2>&1 | tee build/sweeps/startup_release.log
	for corner in tt ss ff fs sf; do \
	  for bench in review_adc_vref review_adc_vtemp review_port_turn_on; do \
	    $(SIM) $$bench --corner $$corner --schematic --out build/sweeps/$${bench#review_}_$$corner; \
	  done; \
	done 2>&1 | tee build/sweeps/loading.log
	# vtemp onto 1 pF for 0.5 us and onto 2 pF for 0.6 us: the sample does not settle at ss, and
	# the post of that run fails there
	-$(SIM) review_adc_vtemp --corner tt,ss,ff,fs,sf --schematic --at t_connect=0.5u \
	  --out build/sweeps/adc_vtemp_05 2>&1 | tee build/sweeps/adc_vtemp_05.log
	-$(SIM) review_adc_vtemp --corner tt,ss,ff,fs,sf --schematic --at c_side=31.6 \
	  --out build/sweeps/adc_vtemp_2pf 2>&1 | tee build/sweeps/adc_vtemp_2pf.log
	for corner in ss fs sf; do \
	  $(SIM) startup --corner $$corner --samples 30 --out build/sweeps/startup_mismatch_$$corner; \
	done 2>&1 | tee build/sweeps/startup_mismatch.log
	for corner in tt ss ff fs sf; do \
	  $(SIM) review_slow_ramp --corner $$corner --schematic --out build/sweeps/slow_ramp_$$corner; \
	  $(SIM) review_sag --corner $$corner --out build/sweeps/sag_$$corner; \
	done 2>&1 | tee build/sweeps/supply_events.log

# Runs outside CI: each block's shortest bench at the crossings of the passives against the
# transistors (configuration benches/review/crossings.toml)
# The first two runs go on past a missed row: rows set at tt alone are also judged at the
# crossings, and their misses there are part of the record.
crossings: setup layout
	@mkdir -p build/sweeps
	-signoff sim benches/review/crossings.toml dc loop buffer port startup psrr supply_step startup_ramp --corner ss_low,ff_high \
	  --out build/sweeps/crossings 2>&1 | tee build/sweeps/crossings.log
	-signoff sim benches/review/crossings.toml port --corner fs_low --at temp=-40,125 --out build/sweeps/port_fs_low 2>&1 | tee build/sweeps/port_fs_low.log
	signoff sim benches/review/crossings.toml dc --corner tt,ss,ff,fs,sf,ss_low,ff_high,tt_low,fs_low --at vdd=1.62,1.98 \
	  --at temp=-40,27,125 --samples 0 --out build/sweeps/dc_grid 2>&1 | tee build/sweeps/dc_grid.log

# Runs outside CI: the trim bench on the extracted core over mismatch samples, each die listed
# in doc/yield.rst (included by doc/design_review.rst)
yield: setup layout
	@mkdir -p build/yield
	$(SIM) trim --corner tt --samples 60 --out build/yield/tt 2>&1 | tee build/yield/tt.log
	$(SIM) trim --corner ss --samples 20 --out build/yield/ss 2>&1 | tee build/yield/ss.log
	$(SIM) trim --corner fs --samples 20 --out build/yield/fs 2>&1 | tee build/yield/fs.log
	$(PYTHON) benches/review/yield_table.py build/yield/tt build/yield/ss build/yield/fs --out doc/yield.rst

# Runs outside CI: the production trim-and-screen through the model, 2000 parts at tt
screen: setup layout
	@mkdir -p build
	signoff sim signoff/sibvref.toml screen --corner tt --out build/screen 2>&1 | tee build/screen.log

# Datasheet plots from the last sign-off run and screen (doc/plots, committed)
plots:
	$(PYTHON) doc/make_plots.py

clean:
	rm -rf build
