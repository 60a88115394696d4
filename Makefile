# obtrace: `make` runs the main job (the library of project.toml [library], corner tt) and writes reports/library.md and the
# samples in samples/tt;
# `make test` runs the tests, which run the gates; `make unmet` prints the unmet list.
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all library report samples test unmet bench venv clean

all: library report samples

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $(PY)

venv: $(PY)

library: $(PY)
	$(PY) -m obtrace library

report: $(PY)
	$(PY) -m obtrace report

samples: $(PY)
	$(PY) -m obtrace samples

test: $(PY)
	@$(PY) -m pytest -q -rs --durations=15; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "obtrace: pytest ran no test (exit 5): that is a failure" >&2; fi; \
	exit $$rc

unmet: $(PY)
	$(PY) -m obtrace unmet

bench: $(PY)
	$(PY) -m obtrace bench

clean:
	rm -rf build
