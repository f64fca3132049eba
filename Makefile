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

# settled levels run on by a tail, so that a second window of 40 cycles starts 2.08 ns after the first,
# and the four corners run at once (STEADY_FLAGS=--schematic for the schematic core)
STEADY_CORNERS := tt slow_hot slow_cold fast_cold
STEADY_TAIL := 200
STEADY_FLAGS ?=
steady: gds
	@status=0; for corner in $(STEADY_CORNERS); do \
		rm -rf build/steady/long/$$corner; \
		$(SIGNOFF) sim $(CONFIG) compress --corner $$corner $(STEADY_FLAGS) --at tail=$(STEADY_TAIL) \
			--out build/steady/long/$$corner > build/steady-$$corner.log 2>&1 & \
	done; wait; \
	$(PYTHON) review/steady.py build/steady $(STEADY_CORNERS) || status=1; \
	exit $$status

# the model at six temperatures for each process corner, checked against make steady's long levels
RECORD_PROCESSES := tt slow_hot fast_cold
RECORD_TEMPS := -40,-7,27,60,93,125
.PHONY: records
records: gds
	@status=0; for corner in $(RECORD_PROCESSES); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --at temp=$(RECORD_TEMPS) -j 2 \
			--out build/records/$$corner > build/records-$$corner.log 2>&1 & \
	done; wait; \
	$(PYTHON) review/records.py build/records build/steady doc/datasheet.md || status=1; \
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

# datasheet curves from the extracted core at the four corners, two simulations at a time
PLOT_CORNERS := tt slow_hot slow_cold fast_cold
PLOT_BENCHES := compress sp_driver detector
PLOTS_OUT ?= build/plots

# signoff sim exits 1 for a row missed at a corner that the row does not name (dc_power beyond tt) as well
# as for a failed run, so its status is only logged, and plots.py refuses a run without its post script's figures
.PHONY: plots
plots: gds
	@mkdir -p $(PLOTS_OUT)
	@for bench in $(PLOT_BENCHES); do for corner in $(PLOT_CORNERS); do echo "$$bench $$corner"; done; done | \
		xargs -P 2 -L 1 sh -c 'echo "== $$0 at $$1"; rm -rf $(PLOTS_OUT)/$$0/$$1; \
			$(SIGNOFF) sim $(CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $(PLOTS_OUT)/$$0/$$1 \
			> $(PLOTS_OUT)/$$0-$$1.log 2>&1; status=$$?; echo "signoff sim exit $$status" >> $(PLOTS_OUT)/$$0-$$1.log; \
			[ $$status = 0 ] || echo "   $$0 at $$1: signoff sim exit $$status, see $(PLOTS_OUT)/$$0-$$1.log"'
	$(PYTHON) review/plots.py $(PLOTS_OUT) doc

# production tester: good-die limits from mismatch draws on the schematic core at the four corners, the
# four nominal corners on both cores beside them, and the die-defect screen at tt on copies of the tree
LIMIT_CORNERS := tt,slow_hot,slow_cold,fast_cold
LIMIT_SAMPLES := 30
LIMITS_OUT ?= build/limits
SCREEN_OUT ?= build/screen

.PHONY: limits screen
limits: gds
	@mkdir -p $(LIMITS_OUT)
	@status=0; \
	echo "== tester, $(LIMIT_SAMPLES) draws a corner on the schematic core"; \
	$(SIGNOFF) sim $(CONFIG) tester --corner $(LIMIT_CORNERS) --schematic --samples $(LIMIT_SAMPLES) -j 2 \
		--out $(LIMITS_OUT)/schematic > $(LIMITS_OUT)/schematic.log 2>&1 || status=1; \
	echo "== tester, nominal corners on the schematic core"; \
	$(SIGNOFF) sim $(CONFIG) tester --corner $(LIMIT_CORNERS) --schematic --samples 0 -j 2 \
		--out $(LIMITS_OUT)/schematic_nominal > $(LIMITS_OUT)/schematic_nominal.log 2>&1 || status=1; \
	echo "== tester, nominal corners on the extracted core"; \
	$(SIGNOFF) sim $(CONFIG) tester --corner $(LIMIT_CORNERS) --samples 0 -j 2 \
		--out $(LIMITS_OUT)/extracted > $(LIMITS_OUT)/extracted.log 2>&1 || status=1; \
	if [ $$status != 0 ]; then echo "limits: a tester run failed, see $(LIMITS_OUT)/*.log" >&2; exit 1; fi; \
	$(PYTHON) review/tester_limits.py $(LIMITS_OUT) --corners $(LIMIT_CORNERS) --samples $(LIMIT_SAMPLES) \
		--out review/tester_limits.json

screen:
	$(PYTHON) review/screen.py --signoff $(SIGNOFF) --limits review/tester_limits.json --out $(SCREEN_OUT) --table review/screen.md \
		tests/defects/*.patch

# every bench that a row reads, on the schematic core at the four corners, one corner at a time
SCHEMATIC_CORNERS := tt slow_hot slow_cold fast_cold
SCHEMATIC_BENCHES := drive sp_driver sp_stage1 sp_stage2 compress loop startup model
SCHEMATIC_DRAWS := detector sense
SCHEMATIC_OUT ?= build/schematic

# signoff sim exits 1 for any missed row, so its status is only printed; a bench that gave no figure
# fails the table through --complete, and each corner's folder is removed first so no old table is read
.PHONY: schematic
schematic:
	@mkdir -p $(SCHEMATIC_OUT)
	@for corner in $(SCHEMATIC_CORNERS); do \
		rm -rf $(SCHEMATIC_OUT)/$$corner; \
		echo "== schematic at $$corner"; \
		$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) --corner $$corner --schematic --samples 0 -j 2 \
			--out $(SCHEMATIC_OUT)/$$corner/nominal; \
		echo "signoff sim exit $$?"; \
		$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_DRAWS) --corner $$corner --schematic --samples 10 -j 2 \
			--out $(SCHEMATIC_OUT)/$$corner/draws; \
		echo "signoff sim exit $$?"; \
	done
	@echo "== every row at every corner on the schematic core, worst sample where there are draws"
	@$(PYTHON) review/crossings_table.py --complete $(SCHEMATIC_OUT) $(SCHEMATIC_CORNERS)
