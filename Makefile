# obtrace. `make -j N` runs the main job: the library of project.toml [library] (its cells, views
# and corners) stage by stage, each (corner, cell, view) a unit of work with its own targets (the
# fragment `python -m obtrace makefile` writes into the build folder), then reports/library.md and
# the samples. `make test` runs the tests, which run the gates; `make unmet` prints the unmet list.
#
# Under `make -j N` no more than N ngspice processes run in all: each stage takes a job slot of
# make's job server for every ngspice process past its first (obtrace.tools, the runner's slots);
# a stage run alone runs OBTRACE_JOBS of them (project.toml [runner] jobs by default).
# Every stage starts through $(LAUNCH), empty by default: on a SLURM cluster,
#   make -j 64 LAUNCH="srun -n1 -c1"
# runs each stage as a job step of its own (the build folder must be shared).
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# the build folder (absolute: the fragment's targets are named under it)
override BUILD := $(abspath $(or $(BUILD),$(OBTRACE_BUILD),build))
export OBTRACE_BUILD := $(BUILD)
SPEC_DIR ?= $(or $(OBTRACE_SPEC_DIR),../shared/spec)
LAUNCH ?=
OBTRACE = $(PY) -m obtrace
UNITS := $(BUILD)/units.mk

.PHONY: all library report samples test unmet bench venv clean
.DELETE_ON_ERROR:

all: report samples

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $(PY)

venv: $(PY)

# the cells built: project.toml [library] cells, or those OBTRACE_CELLS names (CI: the sample's);
# a file that changes when the choice does, so the fragment, the merges and the results follow it
CELLS_CHOICE := $(BUILD)/cells.txt
$(shell mkdir -p $(BUILD); echo "$(OBTRACE_CELLS)" | cmp -s - $(CELLS_CHOICE) || echo "$(OBTRACE_CELLS)" > $(CELLS_CHOICE))

# the fragment: one rule a stage and unit (remade, and make restarted, when its sources change)
$(UNITS): obtrace/project.toml obtrace/makefile.py obtrace/units.py obtrace/stages.py $(CELLS_CHOICE) | $(PY)
	$(OBTRACE) makefile --out $@

ifeq ($(filter clean venv,$(MAKECMDGOALS)),)
include $(UNITS)
endif

library: $(LIBRARY_RESULTS)

report: library
	$(LAUNCH) $(OBTRACE) report

samples: library
	$(LAUNCH) $(OBTRACE) samples

test: $(PY)
	@$(PY) -m pytest -q -rs --durations=15; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "obtrace: pytest ran no test (exit 5): that is a failure" >&2; fi; \
	exit $$rc

unmet: $(PY)
	$(OBTRACE) unmet

bench: $(PY)
	$(OBTRACE) bench

clean:
	rm -rf $(BUILD)
