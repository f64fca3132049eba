SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cisdrive77.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := drive sp_driver sp_stage1 sp_stage2 compress
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/pa_core.gds

.PHONY: all typical test pytest signoff law review steady gds picture

all: typical

typical:
	@for bench in $(TYPICAL); do \
		echo "== $$bench at tt"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

law:
	$(PYTHON) -m measure.law_generate --generate

gds:
	@mkdir -p $(dir $(GDS))
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/pa_core.py $(GDS)

picture: gds
	$(KLAYOUT_PYTHON) layout/picture.py $(GDS) doc/pa_core_layout.png

review:
	$(SIGNOFF) sim $(CONFIG) sense --corner tt --samples 100 -j 4 --out build/review/sense_tt
	$(SIGNOFF) sim $(CONFIG) sense --corner fast_cold --samples 100 -j 4 --out build/review/sense_fast_cold
	$(SIGNOFF) sim $(CONFIG) units --corner tt --schematic --samples 20 --out build/review/units
	$(SIGNOFF) sim $(CONFIG) detector --corner tt --samples 0 --out build/review/detector
	$(PYTHON) -m measure.detector_bench --trace build/review/detector/spec/detector/tt

# levels of 700 cycles beside the 40-cycle sweep, four corners at once
STEADY_CORNERS := tt slow_hot slow_cold fast_cold
steady: gds
	@status=0; for corner in $(STEADY_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) compress --corner $$corner --at cycles=700 --out build/steady/long/$$corner > build/steady-$$corner-long.log 2>&1 & \
		$(SIGNOFF) sim $(CONFIG) compress --corner $$corner --out build/steady/short/$$corner > build/steady-$$corner-short.log 2>&1 & \
	done; wait; \
	$(PYTHON) review/steady.py build/steady $(STEADY_CORNERS) || status=1; \
	exit $$status

CROSSINGS := fast_hot_low slow_cold_high tt_hot_low
CROSSING_BENCHES := drive sp_driver sp_stage1 sp_stage2 compress loop startup
CROSSING_DRAWS := detector sense
CROSSINGS_OUT ?= build/crossings

# --samples draws every bench that it is given, so the benches without mismatch rows run once apart
.PHONY: crossings
crossings: gds
	@status=0; for corner in $(CROSSINGS); do \
		echo "== crossing $$corner"; \
		$(SIGNOFF) sim review/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
			--out $(CROSSINGS_OUT)/$$corner/nominal || status=1; \
		$(SIGNOFF) sim review/crossings.toml $(CROSSING_DRAWS) --corner $$corner --samples 10 -j 2 \
			--out $(CROSSINGS_OUT)/$$corner/draws || status=1; \
	done; \
	echo "== every row at the crossings, worst sample where there are draws"; \
	$(PYTHON) review/crossings_table.py $(CROSSINGS_OUT) $(CROSSINGS) || status=1; \
	exit $$status
