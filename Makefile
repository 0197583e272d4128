PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
UV_VERSION := 0.13.15
IHP_GDSFACTORY := ihp-gdsfactory==2.0.1

# The venv stays outside the work tree so that sign-off's fault copies stay small.
CACHE := $(if $(HOME),$(or $(XDG_CACHE_HOME),$(HOME)/.cache),/tmp)
VENV ?= $(CACHE)/hilint
PY := $(VENV)/bin/python
export UV_CACHE_DIR ?= $(VENV)-uv-cache
export PDK_ROOT ?= /opt/pdk

SOURCES := $(wildcard hilint/*.py cells/*.py cells/cdl/*.cdl template/*.yaml)

.PHONY: all setup build test clean

all: build

# SETUP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m uv --version >/dev/null 2>&1 || python3 -m pip install --quiet --no-cache-dir uv==$(UV_VERSION)
	python3 -m uv venv --quiet --allow-existing --python $(PYTHON312) $(VENV)
	python3 -m uv pip install --quiet --python $(PY) -r requirements.txt
	python3 -m uv pip install --quiet --python $(PY) --no-deps $(IHP_GDSFACTORY)
	touch $@

# LIBRARY
build: build/.built

build/.built: $(VENV)/.installed $(SOURCES)
	$(PY) -m hilint.build
	touch $@

# TESTS AND SIGN-OFF
test: build
	$(PY) -m pytest -q -n 4 tests
	signoff run signoff/hilint.toml -v

clean:
	rm -rf build
