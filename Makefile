SHELL := bash
PYTHON_FOR_VENV ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
LIBRARY := build/lib/vaspread_typ_1p20V_25C.lib
SIGNOFF_LOG := build/signoff.log
RELEASE_LOG := build/signoff_release.log
# Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN (every failure stands in
# signoff/pending) lets the test pass but is reported as not signed off.
VERDICT = last=$$(tail -n 1 $(1)); case "$$last" in \
    "SIGNOFF PASS"*) echo "$(2): signed off";; \
    "SIGNOFF OPEN"*) echo "$(2): not signed off: open items stand in signoff/pending";; \
    *) echo "$(2): signoff failed: $$last"; exit 1;; esac

.PHONY: lib test gates report signoff bench release fault-seed fault-length fault-write clean

$(VENV)/installed: pyproject.toml
	$(PYTHON_FOR_VENV) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

lib: $(VENV)/installed
	$(PYTHON) -m vaspread lib --jobs $(JOBS) --quiet

test: lib
	$(PYTHON) -m pytest -q
	$(MAKE) gates
	$(MAKE) signoff
	$(MAKE) report

# Every gate runs even when an earlier one fails, so one run shows all of them.
gates:
	@status=0; \
	$(PYTHON) -m vaspread.checks.consistency $(LIBRARY) build/reduced || status=1; \
	$(PYTHON) -m vaspread.checks.sigma $(LIBRARY) || status=1; \
	$(PYTHON) -m vaspread.checks.unseen $(LIBRARY) || status=1; \
	$(PYTHON) -m vaspread.checks.operating --jobs $(JOBS) || status=1; \
	$(PYTHON) -m vaspread.checks.kfactor || status=1; \
	$(PYTHON) -m vaspread.checks.sensitivity --jobs $(JOBS) || status=1; \
	$(PYTHON) -m vaspread.checks.steps --jobs $(JOBS) || status=1; \
	$(PYTHON) -m vaspread.checks.path $(LIBRARY) build/netlists build/path_mapped --jobs $(JOBS) --case tests/cases/mapped_path || status=1; \
	$(PYTHON) -m vaspread.checks.path $(LIBRARY) build/netlists build/path --jobs $(JOBS) || status=1; \
	$(PYTHON) -m vaspread.checks.path $(LIBRARY) build/netlists build/path_buffer --jobs $(JOBS) --case tests/cases/buffer_path || status=1; \
	$(PYTHON) -m vaspread.checks.mapping $(LIBRARY) tests/cases/mapped/design.v build/mapped/mapped_design.v || status=1; \
	$(PYTHON) -m vaspread.checks.dcalc $(LIBRARY) build/mapped/mapped_design.v mapped_design || status=1; \
	$(PYTHON) -m vaspread.sdf $(LIBRARY) build/mapped/mapped_design.v mapped_design || status=1; \
	$(PYTHON) -m vaspread.checks.sdf design $(LIBRARY) build/mapped/mapped_design.v mapped_design || status=1; \
	$(PYTHON) -m vaspread.checks.sdf case || status=1; \
	$(PYTHON) -m vaspread.checks.icarus --models build/verilog --sdf build/sdf --netlist build/mapped/mapped_design.v --top mapped_design || status=1; \
	$(PYTHON) -m vaspread.checks.icarus --case build/sdf_case || status=1; \
	$(PYTHON) -m vaspread.checks.sdf three-state || status=1; \
	$(PYTHON) -m vaspread.checks.icarus --case build/three_state_case --three-state || status=1; \
	$(PYTHON) -m vaspread.checks.release || status=1; \
	$(PYTHON) -m vaspread.checks.external release/vaspread_typ_1p20V_25C.lib build/external_release --jobs $(JOBS) || status=1; \
	$(PYTHON) -m vaspread.checks.path release/vaspread_typ_1p20V_25C.lib build/release_netlists build/path_release --jobs $(JOBS) --case tests/cases/release_path --from-kit || status=1; \
	$(PYTHON) -m vaspread.checks.path release/vaspread_typ_1p20V_25C.lib build/release_netlists build/path_release_light --jobs $(JOBS) --case tests/cases/release_path --constraints light.sdc --from-kit || status=1; \
	exit $$status

report:
	$(PYTHON) -m vaspread.report

# The CI library, then the committed release views.
signoff:
	set -o pipefail; signoff run signoff/vaspread.toml 2>&1 | tee $(SIGNOFF_LOG)
	@$(call VERDICT,$(SIGNOFF_LOG),vaspread)
	set -o pipefail; signoff run signoff/release.toml 2>&1 | tee $(RELEASE_LOG)
	@$(call VERDICT,$(RELEASE_LOG),release)

# The release set at release settings, outside CI: its views go to release/, which CI reads.
release: $(VENV)/installed
	$(PYTHON) -m vaspread.release --jobs $(JOBS)

# The frozen reference deck, one run at a time; build/bench.json holds the host's speed factor.
bench: $(VENV)/installed
	$(PYTHON) -m vaspread.bench

# Builds of the planted faults: each remakes only what its catching check reads.
fault-seed:
	$(PYTHON) -m vaspread sample --cells sg13g2_nand4_1 --arcs A_Y_neg --design-point --quiet
	$(PYTHON) -m vaspread reduce --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread write --quiet
fault-length:
	$(PYTHON) -m vaspread prepare --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread nominal --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread reduce --cells sg13g2_nand4_1 --quiet
	$(PYTHON) -m vaspread write --quiet
fault-write:
	$(PYTHON) -m vaspread write --quiet

clean:
	rm -rf build
