# CornerSigmaKit build. `make` characterises CELLS at the three corners and merges
# one library per corner; `make test` runs the tests and the holdout, playback and
# mapping checks on that build.

PYTHON ?= .venv/bin/python
CELLS ?= inv_8
JOBS ?= $(shell nproc)
CORNERS := tt_025C_1v80 ff_100C_1v20 ss_125C_1v60
CLI := $(PYTHON) -m cornersigma
CORNERS_FLAGS ?=
NODES_FLAGS ?=

.PHONY: all corners nodes render run tables lib merge holdout playback mapping refine-grid test unit clean

all: merge

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet -e ".[test]"
	touch $@

corners: $(PYTHON)
	$(CLI) corners --cells $(CELLS) $(CORNERS_FLAGS)

nodes: corners
	$(CLI) nodes -j $(JOBS) $(NODES_FLAGS)

render: nodes
	$(CLI) render

run: render
	$(CLI) run -j $(JOBS)

tables: run
	$(CLI) tables

lib: tables
	$(CLI) lib -j $(JOBS)

merge: lib
	$(CLI) merge
	@ls -1 $(foreach c,$(CORNERS),build/lib/cornersigma_$(c).lib)

holdout: $(PYTHON)
	$(CLI) holdout -j $(JOBS)

playback: $(PYTHON)
	$(CLI) playback -j $(JOBS)

mapping: $(PYTHON)
	$(CLI) mapping

# The refinement starts from the kit's grids, so it runs before grids.toml holds the cells
refine-grid: $(PYTHON)
	$(MAKE) tables CORNERS_FLAGS=--kit-grids
	$(CLI) refine-grid
	$(CLI) corners --cells $(CELLS)

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: merge
	$(PYTHON) -m pytest -q tests
	$(MAKE) holdout
	$(MAKE) playback
	$(MAKE) mapping

clean:
	rm -rf build
