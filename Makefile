# sibvref make targets

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all setup test signoff netlists check-netlists gmid sweeps clean

all: test

# Install what the tests and the sign-off need
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; \
	done
	@test -f "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" || \
	  { echo "setup: the sky130A kit is missing under PDK_ROOT"; exit 1; }

# Unit tests of the measurement code, and the generated netlists against their scripts
test: setup check-netlists
	$(PYTHON) -m pytest -q tests

# Every sign-off configuration, whole
signoff: setup check-netlists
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

# Runs outside CI: the design-review sweeps and the corner crossings (results in doc/design_review.rst)
SIM := signoff sim signoff/sibvref.toml
sweeps: setup
	@mkdir -p build/sweeps
	for corner in tt ss ff; do \
	  $(SIM) review_forced_vg --corner $$corner --schematic --at temp=-40,27,125 --out build/sweeps/forced_vg_$$corner; \
	done 2>&1 | tee build/sweeps/forced_vg.log
	{ $(SIM) review_margins --corner ss --schematic --out build/sweeps/margins_ss; \
	  $(SIM) review_margins --corner ss --schematic --at temp=125 --out build/sweeps/margins_ss_hot; \
	  $(SIM) review_margins --corner ff --schematic --out build/sweeps/margins_ff; \
	  $(SIM) review_margins --corner ff --schematic --at vdd=1.62 --out build/sweeps/margins_ff_low; \
	  $(SIM) review_margins --corner ff --schematic --at vdd=1.62 --at temp=-40 --out build/sweeps/margins_ff_cold; \
	} 2>&1 | tee build/sweeps/margins.log
	$(SIM) review_mirror_ratio --corner ss --schematic --at temp=-40,27,125 --out build/sweeps/mirror_ratio 2>&1 | tee build/sweeps/mirror_ratio.log
	$(SIM) startup --corner ss --samples 30 --out build/sweeps/startup_mismatch 2>&1 | tee build/sweeps/startup_mismatch.log

clean:
	rm -rf build
