PYTHON_BASE ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
WORKERS ?= $(shell nproc)
DEVELOPMENT := tests/cases/nets_development.toml
WINDOW_BOX := tests/cases/nets_window_box.toml
PROOF := tests/cases/nets_proof.toml
CAPTURE := tests/cases/nets_capture.toml
ALLOWANCE := tests/cases/nets_allowance.toml
CHARLIB := build/charlib/venv

# The project itself is never installed into the venv: faults run in copies of
# the tree, and each copy must import its own code.
export REQUIREMENTS := import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))

.PHONY: run studies tolerance proof test venv charlib

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c "$$REQUIREMENTS")
	touch $@

venv: $(VENV)/installed

# CharLib runs as a peer in an environment of its own, with every package
# pinned, since its pins conflict with ours.
$(CHARLIB)/installed: peers/charlib.txt
	$(PYTHON_BASE) -m venv $(CHARLIB)
	$(CHARLIB)/bin/python -m pip install --quiet --no-deps -r peers/charlib.txt
	$(CHARLIB)/bin/python -m pip check
	touch $@

charlib: $(CHARLIB)/installed

run: venv
	$(PYTHON) -m idle_aggressor.cli run --nets $(DEVELOPMENT) --corner $(CORNER) --workers $(WORKERS) \
		--report build/reports/development_$(CORNER).md --command-line "make run"

studies: venv
	$(PYTHON) -m idle_aggressor.cli run --nets $(DEVELOPMENT) --nets $(WINDOW_BOX) --corner $(CORNER) --workers $(WORKERS) \
		--section-study nets_development --start-check m4_l100 --start-check m4_l125_icg --start-check m4_l95_gv \
		--report build/reports/studies_$(CORNER).md --command-line "make studies"

# The longest and the slowest net of every net set, the slowest by the CPU of
# its first scenario's reference run at the decks' tolerance
tolerance: venv
	$(PYTHON) -m idle_aggressor.cli tolerance --corner $(CORNER) --workers $(WORKERS) \
		--nets $(DEVELOPMENT) --net m6_l600_vbr --nets $(WINDOW_BOX) --net m4_l155_ww \
		--nets $(PROOF) --net m2_l480_x3 --net m5_l260_qvq --nets tests/cases/nets_windows.toml --net m4_l140_window \
		--nets tests/cases/nets_slews.toml --net m4_l50_flops --nets tests/cases/nets_review.toml \
		--net m4_l250_late_aggressor --nets tests/cases/nets_two_short.toml --net m4_l25 --net m4_l20 \
		--nets tests/cases/nets_wide_windows.toml --net m4_l155_wide \
		--report reports/tolerance_$(CORNER).md --command-line "make tolerance"

# The drivers are fitted on their whole grids and replayed at every unseen
# point, CharLib runs beside their tables, the nets are proved, and their
# glitches are set against the receivers' capture thresholds, each with its
# report.
proof: venv charlib
	$(PYTHON) -m idle_aggressor.cli drivers --corner $(CORNER) --workers $(WORKERS) \
		--report reports/drivers_$(CORNER).md --picture build/reports/drivers_worst_$(CORNER).png \
		--command-line "make proof"
	$(PYTHON) -m idle_aggressor.cli charlib --corner $(CORNER) --report reports/charlib_$(CORNER).md \
		--command-line "make proof"
	$(PYTHON) -m idle_aggressor.cli run --nets $(PROOF) --corner $(CORNER) --workers $(WORKERS) \
		--step-check m4_l160 --spacing-check m6_l225 --ci-sample --title "Release 1 proof set" \
		--report reports/release1_$(CORNER).md --glitches build/results/proof_$(CORNER).json --command-line "make proof"
	$(PYTHON) -m idle_aggressor.cli capture --corner $(CORNER) --workers $(WORKERS) \
		--glitches build/results/proof_$(CORNER).json --nets $(CAPTURE) --allowance $(ALLOWANCE) \
		--report reports/capture_$(CORNER).md --picture build/reports/capture_$(CORNER).png --command-line "make proof"

# Each pytest worker takes whole files in the order collected, so a module's
# fixtures run once and the file of the longest test starts first.
test: venv
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadfile --no-loadscope-reorder
	signoff run signoff/crosstalk.toml
