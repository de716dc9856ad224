# CornerSigmaKit build. `make` characterises CELLS at the three corners and merges
# one library per corner; `make test` runs the tests and the holdout, playback,
# mapping and paths checks on that build, with o21ai_2's holdout on a fixed sample of points, then the
# variation fit, the statistics, the Monte Carlo and the LVF tables of the statistics sample with their checks.
# `make release` runs the holdout at every point.

PYTHON ?= .venv/bin/python
CELLS ?= inv_8 o21ai_2 buf_1 nand2_1
JOBS ?= $(shell nproc)
CORNERS := tt_025C_1v80 ff_100C_1v20 ss_125C_1v60
CLI := $(PYTHON) -m cornersigma
CORNERS_FLAGS ?=
NODES_FLAGS ?=

# Related pins a build keeps per cell (CELL:PIN,PIN; empty keeps every arc) and cells whose
# holdout runs on a fixed sample of points
PINS ?=
HOLDOUT_FLAGS ?= --sample o21ai_2 buf_1 nand2_1

# Statistics sample (CELL, CELL:STATE, either @CORNER) and antithetic samples per corner of the
# first-order fit
STATS ?= inv_8@tt_025C_1v80
SAMPLES ?= 50
DRAWS ?= 50

.PHONY: all corners nodes render run tables lib merge holdout playback mapping paths refine-grid test release unit clean \
	variation-render variation spread sensitivity statistics first-order monte-carlo lvf sigma

all: merge

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet -e ".[test]"
	touch $@

corners: $(PYTHON)
	$(CLI) corners --cells $(CELLS) --pins $(PINS) $(CORNERS_FLAGS)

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
	$(CLI) holdout -j $(JOBS) $(HOLDOUT_FLAGS)

playback: $(PYTHON)
	$(CLI) playback -j $(JOBS)

mapping: $(PYTHON)
	$(CLI) mapping

paths: $(PYTHON)
	$(CLI) paths -j $(JOBS)

# The fit reads the nominal tables, so it follows `make`. Rendering the sample decks runs the
# nominal listings that name every instance model.
variation-render: $(PYTHON)
	$(CLI) variation render --stats $(STATS) --samples $(SAMPLES) -j $(JOBS)
	$(CLI) variation render --purpose direct --stats $(STATS) -j $(JOBS)

variation: variation-render
	$(CLI) variation run -j $(JOBS)
	$(CLI) variation run --purpose direct -j $(JOBS)
	$(CLI) variation fit

spread: $(PYTHON)
	$(CLI) spread

sensitivity: $(PYTHON)
	$(CLI) sensitivity

# Hitting-time statistics on the fitted models, and their check against draws of the same process
statistics: $(PYTHON)
	$(CLI) statistics

first-order: $(PYTHON)
	$(CLI) first-order

# Every Monte Carlo draw of a corner in one ngspice run; the libraries again with LVF tables; their check
monte-carlo: $(PYTHON)
	$(CLI) variation render --purpose monte_carlo --stats $(STATS) --samples $(DRAWS) -j $(JOBS)
	$(CLI) variation run --purpose monte_carlo -j $(JOBS)

lvf: $(PYTHON)
	$(CLI) lvf

sigma: $(PYTHON)
	$(CLI) sigma

# The refinement starts from the kit's grids, so it runs before grids.toml holds the cells,
# and it judges every arc, as the release build holds them all
refine-grid: $(PYTHON)
	$(MAKE) tables CORNERS_FLAGS=--kit-grids PINS=
	$(CLI) refine-grid -j $(JOBS)
	$(CLI) corners --cells $(CELLS) --pins $(PINS)

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: merge
	$(PYTHON) -m pytest -q tests
	$(MAKE) holdout
	$(MAKE) playback
	$(MAKE) mapping
	$(MAKE) paths
	$(MAKE) variation
	$(MAKE) monte-carlo
	$(MAKE) spread
	$(MAKE) sensitivity
	$(MAKE) statistics
	$(MAKE) first-order
	$(MAKE) lvf
	$(MAKE) sigma

release:
	$(MAKE) merge
	$(MAKE) holdout HOLDOUT_FLAGS=
	$(MAKE) playback
	$(MAKE) mapping
	$(MAKE) paths
	$(MAKE) variation STATS="$(CELLS)" SAMPLES=200
	$(MAKE) monte-carlo STATS="$(CELLS)" DRAWS=200
	$(MAKE) spread
	$(MAKE) sensitivity
	$(MAKE) statistics
	$(MAKE) first-order
	$(MAKE) lvf
	$(MAKE) sigma

clean:
	rm -rf build
