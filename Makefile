PYTHON ?= python3
JOBS ?= 8
CONFIG := signoff/cowhold.toml
BENCHES := function track_ac sfdr sfdr_floor feedthrough settle droop enable start

.PHONY: typical corners layout im3-sweep datasheet test pytest vce $(BENCHES)

typical: $(BENCHES)

$(BENCHES): benches/vce_max.inc
	signoff sim $(CONFIG) $@ --corner tt

corners: benches/vce_max.inc
	signoff run $(CONFIG) -j $(JOBS)

benches/vce_max.inc benches/vce_save.inc: tools/make_vce.py circuit/*.spice
	$(PYTHON) tools/make_vce.py

vce: benches/vce_max.inc

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest benches/vce_max.inc
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff-run.log
	tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# NOT BUILT YET
layout im3-sweep datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1
