SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cisdrive77.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := drive sp_driver sp_stage1 sp_stage2 compress

.PHONY: all typical test pytest signoff law review

all: typical

typical:
	@for bench in $(TYPICAL); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

law:
	$(PYTHON) -m model.detector_law --generate

review:
	$(SIGNOFF) sim $(CONFIG) sense --corner tt --samples 100 --out build/review/sense
	$(SIGNOFF) sim $(CONFIG) units --corner tt --samples 20 --out build/review/units
	$(SIGNOFF) sim $(CONFIG) detector --corner tt --samples 0 --out build/review/detector
	$(PYTHON) -m model.detector_bench --trace build/review/detector/spec/detector/tt
