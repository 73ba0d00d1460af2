# ixtrap

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG ?= configs/example.toml

.PHONY: setup run test pytest liberty-ci signoff benchmark clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

run: setup
	$(PY) -m ixtrap run --config $(CONFIG) --out build

pytest: setup
	$(PY) -m pytest -v

# signoff/cells.toml judges the Liberty files of the CI profile, which this writes first
liberty-ci: setup
	$(PY) -m ixtrap liberty --config configs/ci.toml --out build/liberty/ci

signoff: setup liberty-ci
	@for config in signoff/*.toml; do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

benchmark: setup
	$(PY) scripts/benchmark_devices.py
	$(PY) scripts/benchmark_sampler.py
	$(PY) scripts/benchmark_pairs.py
	$(PY) scripts/benchmark_paths.py
	$(PY) scripts/benchmark_montecarlo.py
	$(PY) scripts/benchmark_quantiles.py
	$(PY) scripts/benchmark_liberty.py
	$(PY) scripts/benchmark_derates.py
	$(PY) scripts/benchmark_statistical.py

clean:
	rm -rf build
