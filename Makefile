# slab: top-level build. Two commands matter: `make run` and `make test`.
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
SLAB   := $(VENV)/bin/slab
STAMP  := $(VENV)/.installed
DEB_PKGS := libopenblas-dev pkg-config gfortran bubblewrap

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_WAIT_POLICY := passive
export PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: run test venv clean debs
.DEFAULT_GOAL := run

run: $(STAMP)
	$(SLAB) lab 1 --ref --json build/lab1/ref.json --plot build/lab1/spectra.png

test: $(STAMP)
	$(PY) -m pytest -ra $(PYTEST_ARGS)

venv: $(STAMP)

# Debian packages pydsm needs to build (BLAS headers); only installed when missing.
debs:
	@missing=""; for p in $(DEB_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing Debian packages:$$missing"; \
	  SUDO=""; [ "$$(id -u)" -ne 0 ] && SUDO=sudo; \
	  $$SUDO apt-get update -qq && $$SUDO apt-get install -y -qq $$missing; \
	fi

$(STAMP): pyproject.toml | debs
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy cython setuptools wheel
	$(PY) -m pip install -q -e .
	touch $@

clean:
	rm -rf build

# Per-lab targets (gds, drc, lvs, pex, datasheet, ...) live in mk/*.mk, one file per lab.
-include mk/*.mk
