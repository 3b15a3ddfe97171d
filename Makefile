PYTHON ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
OGLEAK := $(PY) -m ogleak
WORKERS ?= $(shell nproc)

.PHONY: libs test venv unit ci-libs ci-write signoff-ci signoff-full check-netlist check-readback pending clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

venv: $(VENV)/.installed

libs: venv
	$(OGLEAK) run --workers $(WORKERS)
	$(MAKE) signoff-full

signoff-full:
	signoff run signoff/ogleak-hd.toml
	signoff run signoff/ogleak-hdll.toml
	signoff run signoff/shipped-hd.toml
	signoff run signoff/shipped-hdll.toml

test: venv pending unit ci-libs signoff-ci

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

unit: venv
	$(PY) -m pytest -q

ci-libs: venv
	$(OGLEAK) run --ci --workers $(WORKERS)

ci-write: venv
	$(OGLEAK) write --ci --workers $(WORKERS)

signoff-ci:
	signoff run signoff/ci-hd.toml
	signoff run signoff/ci-hdll.toml

check-netlist: venv
	$(OGLEAK) check netlist

check-readback: venv
	$(OGLEAK) check readback --ci --workers $(WORKERS)

clean:
	rm -rf build
