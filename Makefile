PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
UV_VERSION := 0.13.15
IHP_GDSFACTORY := ihp-gdsfactory==2.0.1

# The venv stays outside the work tree so that sign-off's fault copies stay small.
CACHE := $(if $(HOME),$(or $(XDG_CACHE_HOME),$(HOME)/.cache),/tmp)
VENV ?= $(CACHE)/hilint
PY := $(VENV)/bin/python
export UV_CACHE_DIR ?= $(VENV)-uv-cache
export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)

SOURCES := $(wildcard hilint/*.py cells/*.py cells/cdl/*.cdl template/*.yaml)
CORNERS := tt ss
TYPICAL_LIB := build/lib/hilint_tt_1p20V_25C.lib
CELL_GDS = $(wildcard build/gds/*.gds)
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

.PHONY: all setup build cml pex cml-check views update-views block block-report check stdcell stdcell-report kit-comparison hold-study prog-study datasheets driver-check code-delay cml-bench cml-report cml-layout-report cml-paths test clean

all: build cml pex views driver-check block check cml-check stdcell

# SETUP
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m uv --version >/dev/null 2>&1 || python3 -m pip install --quiet --no-cache-dir uv==$(UV_VERSION)
	python3 -m uv venv --quiet --allow-existing --python $(PYTHON312) $(VENV)
	python3 -m uv pip install --quiet --python $(PY) -r requirements.txt
	python3 -m uv pip install --quiet --python $(PY) --no-deps $(IHP_GDSFACTORY)
	python3 -m uv pip install --quiet --python $(PY) --no-deps -e .
	touch $@

# LIBRARY
# The venv is an order-only prerequisite, so a copy of the tree with newer
# file times rebuilds the cells without reinstalling the venv.
build: build/.built

build/.built: $(SOURCES) | $(VENV)/.installed
	$(PY) -m hilint.build
	touch $@

# CML DELAY LAYOUT
# The proof block and its LEF; the LEF sits beside the library's in build/lef,
# whose committed copies sign-off compares.
cml: build/cml/.built

build/cml/.built: $(SOURCES) | $(VENV)/.installed
	$(PY) -m cells.cml_delay build/cml/cml_delay.gds --lef build/lef/cml_delay.lef --wires build/cml/wires.json
	touch $@

# klayout-pex's netlist of the block, which sign-off judges (extracted = in
# signoff/cml_delay.toml).
pex: build/pex/.extracted

build/pex/.extracted: build/cml/.built
	$(PY) -m hilint.pex extract --jobs $(JOBS)
	touch $@

# The symmetry deck on the block, with cells/cml_delay.symmetry.json.
cml-check: build/cml/.built
	$(PY) -m hilint check --deck symmetry --out build/check/cml_delay build/cml/cml_delay.gds

# VIEWS
# Liberty at each corner from ngspice runs on the netlists that sign-off
# extracts, and Verilog whose specify delays are read from the typical Liberty.
views: build/.views

build/.views: build/.built
	rm -rf build/extracted build/characterise build/lib build/verilog
	signoff extract signoff/hilint.toml
	for corner in $(CORNERS); do \
		$(PY) -m hilint.characterise --corner $$corner --jobs $(JOBS) || exit 1; \
		$(PY) -m hilint.liberty build/characterise/$$corner/results.json build/lib || exit 1; \
	done
	$(PY) -m hilint.verilog $(TYPICAL_LIB) build/verilog
	touch $@

# Copies the rebuilt views over the committed ones, which sign-off compares.
update-views: build/.views build/cml/.built
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ROUTED BLOCK
# OpenROAD places and routes every row cell; sign-off's routed check judges the
# merged GDS. block-report rewrites doc/reports/routed_block.md and its picture.
block: build/block/.routed

build/block/.routed: build/.views $(wildcard flow/*)
	rm -rf build/block
	$(PY) -m hilint.block netlist
	$(PY) -m hilint.block route --jobs $(JOBS)
	touch $@

block-report: build/block/.routed
	$(PY) -m hilint.block_report

# DECKS
# Our cells must be clean. On the kit's library the decks must run to a
# complete report (exit 0 or 1); its findings are reported, not judged.
check: build
	$(PY) -m hilint check --jobs $(JOBS) --out build/check/hilint $(CELL_GDS)

stdcell: build
	@mkdir -p build/check
	status=0; $(PY) -m hilint check --spec template/sg13g2_stdcell.yaml --jobs $(JOBS) \
		--out build/check/sg13g2_stdcell $(KIT_GDS) > build/check/sg13g2_stdcell.txt || status=$$?; \
	grep '^rule \|^hilint check' build/check/sg13g2_stdcell.txt; \
	test $$status -le 1

# REPORTS
# The decks and the kit's DRC on sg13g2_stdcell, timed in one run, and our
# committed Liberty beside the kit's. Neither is part of CI.
stdcell-report: | $(VENV)/.installed
	$(PY) -m hilint.stdcell_report

kit-comparison: | $(VENV)/.installed
	$(PY) -m hilint.comparison

# HOLD CELLS AND DATASHEETS
# The hold study draws every candidate size, has sign-off extract it and runs it
# once at the datasheet point; bench/hold/candidates.json keeps the table. The
# datasheets read it, lib/*.lib, the areas of the last sign-off run and the cells'
# GDS in build/gds, which their layout pictures are drawn from.
hold-study: | $(VENV)/.installed
	$(PY) -m hilint.hold_study --jobs $(JOBS)

# The prog4 study draws every candidate size of hidly_prog4, has sign-off extract
# it, runs each code once at the datasheet point and simulates the structures that
# were not drawn; bench/prog4/candidates.json keeps the table.
prog-study: | $(VENV)/.installed
	$(PY) -m hilint.prog_study --jobs $(JOBS)

datasheets: build/.built
	$(PY) -m hilint.datasheet

# One ngspice run of the kit's sg13g2_buf_1 driving hidly_hold_x1's extracted
# netlist, beside the kit Liberty's figure (doc/characterisation.md); it fails
# beyond 20 % on a delay or 30 % on a slew.
driver-check: build/extracted/hidly_hold_x1.spice | $(VENV)/.installed
	$(PY) -m hilint.driver_check

# hidly_prog4's code 1 at the datasheet point in a deck of its own, against the
# typical Liberty (5 % or 2 ps).
code-delay: build/.views | $(VENV)/.installed
	$(PY) -m hilint.code_delay

build/extracted/hidly_hold_x1.spice: build/.built
	signoff extract signoff/hilint.toml hidly_hold_x1

# CML DELAY
# Sign-off runs each bench once per corner through cml-bench, which knows the venv.
# cml-report rewrites doc/reports/cml_delay_schematic.md from the benches run on the
# schematic alone, cml-layout-report doc/reports/cml_delay.md, its plots and the picture
# doc/cml_delay.png from the last sign-off run, and cml-paths
# doc/reports/cml_path_length.md, the delay bench on both path lengths.
BENCH ?= dc
BENCH_JOBS ?= 2
# It must not install the venv itself, because sign-off starts several at once.
cml-bench:
	@test -x $(PY) || { echo "no venv at $(VENV): run make setup" >&2; exit 1; }
	$(PY) -m hilint.cml_bench $(BENCH) --jobs $(BENCH_JOBS)

cml-report: | $(VENV)/.installed
	$(PY) -m hilint.cml_report results

cml-layout-report: build/pex/.extracted
	$(PY) -m hilint.cml_report layout

cml-paths: | $(VENV)/.installed
	$(PY) -m hilint.cml_report paths

# TESTS AND SIGN-OFF
test: build cml pex
	$(PY) -m pytest -q -n $(JOBS) tests
	signoff run signoff/hilint.toml -v
	signoff run signoff/cml_delay.toml -v

clean:
	rm -rf build
