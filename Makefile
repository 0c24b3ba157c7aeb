PYTHON ?= python3
VENV := .venv
# The work tree's own sources come first, also where signoff runs a fault in a copy.
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build centroid guard_ring test characterise clean

all: build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(VENV)/.installed
	rm -rf build/gds build/spice build/devices
	$(PY) -m rosca build --all --out build
	$(PY) -m rosca ring --out build

centroid: $(VENV)/.installed
	$(PY) -m rosca.checks.centroid --all

guard_ring: $(VENV)/.installed
	$(PY) -m rosca.checks.guard_ring --all

# Every step runs even after a failure, so that one run shows every failing check.
test: $(VENV)/.installed
	@status=0; \
	$(MAKE) --no-print-directory build || status=1; \
	$(PY) -m rosca.checks.centroid --all > build/centroid.txt || { cat build/centroid.txt; status=1; }; \
	grep '^centroid:' build/centroid.txt; \
	$(PY) -m rosca.checks.guard_ring --all > build/guard_ring.txt || { cat build/guard_ring.txt; status=1; }; \
	grep '^guard_ring:' build/guard_ring.txt; \
	$(PY) -m pytest -q || status=1; \
	$(PY) scripts/sweep_cells.py --check || status=1; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -v '^#' signoff/pending; \
	exit $$status

# Long characterisation, kept out of CI. It runs at most JOBS ngspice processes at once (3 unless
# given), sweeps the tune bench at STEP volts (0.02 unless given), and rewrites
# doc/ring5-characterisation.md even when a part fails.
characterise: $(VENV)/.installed
	$(PY) -m rosca ring --out build
	$(PY) scripts/characterise_ring.py run --out build/characterise --jobs $(or $(JOBS),3) \
		--step $(or $(STEP),0.02)

clean:
	rm -rf build
