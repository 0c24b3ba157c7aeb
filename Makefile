PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test clean

all: build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(VENV)/.installed
	rm -rf build/gds build/spice build/devices
	$(PY) -m rosca build --all --out build

# Every step runs even after a failure, so that one run shows every failing check.
test: $(VENV)/.installed
	@status=0; \
	$(MAKE) --no-print-directory build || status=1; \
	$(PY) -m pytest -q || status=1; \
	$(PY) scripts/sweep_cells.py --check || status=1; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -v '^#' signoff/pending; \
	exit $$status

clean:
	rm -rf build
