# ixtrap

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG ?= configs/example.toml

.PHONY: setup run test pytest signoff benchmark clean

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

signoff: setup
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

clean:
	rm -rf build
