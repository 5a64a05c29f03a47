VENV := build/venv
READY := $(VENV)/installed
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CONFIG := signoff/cowhold.toml
BENCHES := function track_ac sfdr sfdr_floor feedthrough settle droop enable start park im3
DRAWN := core input_stage out_buffer
NAMED := $(DRAWN:%=build/extracted/%_named.spice)
GDS := $(DRAWN:%=build/layout/%.gds)

# signoff runs the benches' post-processing and the im3 bench as python3 from the PATH, so the
# virtual environment goes first on the PATH of every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical corners layout pictures crossed input-hd3 model-parameters im3-sweep datasheet test pytest vce $(BENCHES)

typical: benches/vce_max.inc $(NAMED) | $(READY)
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/typical

$(BENCHES): benches/vce_max.inc $(NAMED) | $(READY)
	signoff sim $(CONFIG) $@ --corner tt -j $(JOBS)

corners: benches/vce_max.inc $(NAMED) | $(READY)
	signoff run $(CONFIG) -j $(JOBS)

benches/vce_max.inc benches/vce_save.inc: tools/make_vce.py circuit/*.spice | $(READY)
	$(PYTHON) tools/make_vce.py

vce: benches/vce_max.inc

pytest: | $(READY)
	$(PYTHON) -m pytest -q tests

# PYTHON ENVIRONMENT
# The venv is made only when it is absent, because python3 on this PATH is its own once it exists.
$(READY): pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# DRAWN BLOCKS
# signoff names only a device that is alone on its nets, and Magic drops the npn13G2's selft, so
# every extracted device gets its schematic name and settings back before the benches probe them.
layout: | $(READY)
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/$$cell.py && signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	$(PYTHON) tools/name_twins.py $(DRAWN)

$(NAMED) &: $(DRAWN:%=layout/%.py) $(DRAWN:%=circuit/%.spice) tools/name_twins.py | $(READY)
	$(MAKE) layout

build/layout/%.gds: layout/%.py | $(READY)
	$(PYTHON) layout/$*.py

# The pictures in doc/ come from KLayout's own Python, which the venv does not have.
pictures: $(GDS)
	$${PYTHON_EXE:-python3} tools/layout_png.py $(DRAWN)

test: pytest benches/vce_max.inc layout | $(READY)
	mkdir -p build
	for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml -j $(JOBS) | tee build/signoff-$$cell.log; \
	  tail -n 1 build/signoff-$$cell.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff-run.log
	@echo; echo "OPEN ITEMS (signoff/pending)"; grep -v '^#' signoff/pending | grep . || echo none
	tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# OUTSIDE CI
# Each block's shortest benches at the crossed corners, and the input stage's HD3 at ff_cold.
RUNS := tools/runs.toml
CROSSED := ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow
SHORT := function track_ac settle feedthrough enable start park

crossed: benches/vce_max.inc $(NAMED) | $(READY)
	mkdir -p build
	signoff sim $(RUNS) $(SHORT) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed 2>&1 | tee build/crossed.log

input-hd3: benches/vce_max.inc $(NAMED) | $(READY)
	signoff sim $(RUNS) input_hd3 --corner ff_cold -j $(JOBS)

# MODEL
# The parameter table behind cowhold.model.im3(corner=...) comes from the im3 bench's block runs
# at every corner and mode; the im3 bench itself makes its own and never reads the table.
MODEL_CORNERS := tt,ss,ss_hot,ff,ff_cold

model-parameters: benches/vce_max.inc $(NAMED) | $(READY)
	signoff sim $(RUNS) model_parameters --corner $(MODEL_CORNERS) --at lp=0,1 -j $(JOBS) --out build/model_parameters
	$(PYTHON) -m cowhold.im3_bench collect build/model_parameters cowhold/parameters.csv

im3-sweep: benches/vce_max.inc $(NAMED) | $(READY)
	signoff sim $(RUNS) im3_sweep --corner tt --at lp=0 --out build/im3_sweep
	$(PYTHON) tools/im3_sweep.py collect build/im3_sweep doc/im3_sweep.csv doc/plots/im3_sweep.png

# DATASHEET
# From the last sign-off run's folder, the model's sweep and the layout picture.
DATASHEET_RUN ?= build/signoff/cowhold
DATASHEET_NAME ?=

datasheet: | $(READY)
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) $(if $(DATASHEET_NAME),--name "$(DATASHEET_NAME)")
