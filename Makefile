PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/cowhold.toml
BENCHES := function track_ac sfdr sfdr_floor feedthrough settle droop enable start park
NAMED := build/extracted/core_named.spice

.PHONY: typical corners layout crossed input-hd3 im3-sweep datasheet test pytest vce $(BENCHES)

typical: $(BENCHES)

$(BENCHES): benches/vce_max.inc $(NAMED)
	signoff sim $(CONFIG) $@ --corner tt

corners: benches/vce_max.inc $(NAMED)
	signoff run $(CONFIG) -j $(JOBS)

benches/vce_max.inc benches/vce_save.inc: tools/make_vce.py circuit/*.spice
	$(PYTHON) tools/make_vce.py

vce: benches/vce_max.inc

pytest:
	$(PYTHON) -m pytest -q tests

# DRAWN CORE
# signoff names only an npn13G2 that is alone on its nets, so the paired ones get their
# schematic names back before the benches probe them.
layout:
	$(PYTHON) layout/core.py
	signoff extract signoff/core.toml core
	$(PYTHON) tools/name_twins.py

$(NAMED): layout/core.py circuit/core.spice tools/name_twins.py
	$(MAKE) layout PYTHON=$(PYTHON)

test: pytest benches/vce_max.inc layout
	mkdir -p build
	signoff run signoff/core.toml -j $(JOBS) | tee build/signoff-core.log
	tail -n 1 build/signoff-core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff-run.log
	@echo; echo "OPEN ITEMS (signoff/pending)"; grep -v '^#' signoff/pending | grep . || echo none
	tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# OUTSIDE CI
# Each block's shortest benches at the crossed corners, and the input stage's HD3 at ff_cold.
RUNS := tools/runs.toml
CROSSED := ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow
SHORT := function track_ac settle feedthrough enable start park

crossed: benches/vce_max.inc $(NAMED)
	mkdir -p build
	signoff sim $(RUNS) $(SHORT) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed 2>&1 | tee build/crossed.log

input-hd3: benches/vce_max.inc $(NAMED)
	signoff sim $(RUNS) input_hd3 --corner ff_cold -j $(JOBS)

# NOT BUILT YET
im3-sweep datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
