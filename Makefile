PYTHON_FOR_VENV ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
LIBRARY := build/lib/vaspread_typ_1p20V_25C.lib
SIGNOFF_LOG := build/signoff.log

.PHONY: lib test gates report signoff bench fault-seed fault-length fault-write clean

$(VENV)/installed: pyproject.toml
	$(PYTHON_FOR_VENV) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

lib: $(VENV)/installed
	$(PYTHON) -m vaspread lib --jobs $(JOBS) --quiet

test: lib
	$(PYTHON) -m pytest -q
	$(MAKE) gates
	$(MAKE) report
	$(MAKE) signoff

# Every gate runs even when an earlier one fails, so one run shows all of them.
gates: $(VENV)/installed
	@status=0; \
	$(PYTHON) -m vaspread.checks.consistency $(LIBRARY) build/reduced || status=1; \
	$(PYTHON) -m vaspread.checks.sigma $(LIBRARY) || status=1; \
	$(PYTHON) -m vaspread.checks.unseen $(LIBRARY) || status=1; \
	$(PYTHON) -m vaspread.checks.sensitivity || status=1; \
	$(PYTHON) -m vaspread.checks.path $(LIBRARY) build/netlists build/path --jobs $(JOBS) || status=1; \
	exit $$status

report: $(VENV)/installed
	$(PYTHON) -m vaspread.report

# Only a last line of SIGNOFF PASS is signed off.
signoff:
	signoff run signoff/vaspread.toml 2>&1 | tee $(SIGNOFF_LOG)
	@tail -n 1 $(SIGNOFF_LOG) | grep -qx "SIGNOFF PASS" || { echo "signoff did not end in SIGNOFF PASS"; exit 1; }

bench: $(VENV)/installed
	$(PYTHON) -m vaspread.bench --jobs 2

# Builds of the planted faults: each remakes only what its catching check reads.
fault-seed: $(VENV)/installed
	$(PYTHON) -m vaspread sample --cells sg13g2_nand4_1 --arcs A_Y_neg --design-point --quiet
	$(PYTHON) -m vaspread reduce --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread write --quiet
fault-length: $(VENV)/installed
	$(PYTHON) -m vaspread prepare --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread nominal --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread reduce --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread write --quiet
fault-write: $(VENV)/installed
	$(PYTHON) -m vaspread write --quiet

clean:
	rm -rf build
