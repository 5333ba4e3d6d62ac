# ----------------------------------------------------------------------------
# Makefile  Set-up, main job and tests
# ----------------------------------------------------------------------------

# InSpice 1.7 needs Python 3.12 or later, so the environment is built from the
# system interpreter and not from the python3 first on PATH.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
JUDRO         := $(PYTHON) -m judro

export OMP_NUM_THREADS := 1

.PHONY: setup run rings sweep benchmark liberty liberty-all schematic signoff-all libcheck histograms paths libreport \
        signature drift drift-all drift-loosened baseline repeatability corners test unit extract-check signoff clean

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

setup: $(VENV)/ready

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

run: liberty-all

# The CI sample of corners ([liberty] sample in judro.toml)
liberty: setup
	$(JUDRO) liberty --sample

# Every corner of [liberty], and its sign-off
liberty-all: setup
	$(JUDRO) liberty

# The kit's schematic netlists at every shipped corner, for the kit comparison
schematic: setup
	$(JUDRO) liberty --netlists schematic

signoff-all: liberty-all
	signoff run signoff/liberty_all.toml
	signoff run signoff/liberty_all_hdll.toml

libcheck: liberty-all
	$(JUDRO) libcheck

# Every characterised cell of both libraries against its kit's tables,
# left-out ones too, and the hd schematic netlists beside them; a missed
# median ends signoff in FAIL, which the report shows
histograms: liberty-all schematic
	-signoff run signoff/kit_error.toml --only reference,arcs
	-signoff run signoff/kit_error_hdll.toml --only reference,arcs
	-signoff run signoff/kit_error_schematic.toml --only reference
	$(JUDRO) histograms --plot --report reports/kit_error.md

# Timed paths of designs/ against ngspice at the [paths] corners
paths: liberty-all
	$(JUDRO) paths
	$(JUDRO) paths --library sky130_fd_sc_hdll

# reports/liberty.md from the sign-off of every corner of both libraries
# (liberty_all and liberty_all_hdll beside it) and the ring benches
libreport: signoff-all
	$(JUDRO) libreport --signoff build/signoff/liberty_all --report reports/liberty.md

rings: setup
	$(JUDRO) rings --report reports/rings.md

# Signatures at the ring corners against the committed baselines; the arc
# figures of the sample's corners come from judro liberty's cache
signature: liberty
	$(JUDRO) signature

# Drift of the CI sample ([drift.sample] in judro.toml) with no change, which
# must flag no cell
drift: liberty
	$(JUDRO) drift --sample

# Drift of every cell at every ring corner, ff_n40C_1v95 included
drift-all: setup
	$(JUDRO) drift

# reltol loosened from 1e-4 to 1e-3 on the hd cells, which must flag no cell
drift-loosened: liberty
	$(JUDRO) drift --library sky130_fd_sc_hd --corner tt_025C_1v80 --option reltol=1e-3 --out build/drift/loosened

# New baselines and frozen enable gate, committed with the reason
baseline: setup
	$(JUDRO) baseline

# The option-matrix study behind baselines/limits.toml (outside CI)
repeatability: setup
	$(JUDRO) repeatability

sweep: setup
	$(JUDRO) sweep --report reports/tracking.md

# The whole sweep from an empty cache, then again from its cache
benchmark: setup
	$(JUDRO) benchmark --report reports/tracking.md

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# One worker for each core that this process may use, each taking whole
# files, so that a module's fixtures are built once. nproc obeys
# OMP_NUM_THREADS, which is set to 1 above, so it is read without it.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

unit: setup
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile

extract-check: setup
	$(JUDRO) extract --check

# The generated sign-off corner files against the kit and judro.toml
corners: setup
	$(JUDRO) corners

signoff: setup
	signoff run signoff/judro.toml
	signoff run signoff/judro_hdll.toml

test: unit extract-check corners liberty drift drift-loosened
	signoff run signoff/judro.toml
	signoff run signoff/judro_hdll.toml

clean:
	rm -rf build
