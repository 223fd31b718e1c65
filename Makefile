PYTHON ?= python3
CONFIG := signoff/forhold.toml
CORNERS := typ slow_cold slow_hot fast_hot
TRANSISTOR_BENCHES := th_ac th_tran preamp_dc noise decision offset wakeup wakeup_offset pd main
SEEDED_BENCHES := offset wakeup_offset
export TMPDIR := /tmp
comma := ,

.PHONY: all tables rtl layout extract wake-check sim-typ corners mismatch preamp-seeds crossings decision-curve model sfdr curves datasheet logic flow check test pending clean

all: rtl

# GENERATED SIZING TABLES
tables:
	$(PYTHON) -m forhold.tables --out tables

# WAKE-UP SEQUENCER AS KIT CELLS
rtl: build/rtl/wake.sp

build/rtl/wake.sp: rtl/wake.sv scripts/synth_wake.tcl scripts/wake_netlist.py
	mkdir -p build/rtl
	yosys -q -c scripts/synth_wake.tcl > build/rtl/synth.log
	$(PYTHON) scripts/wake_netlist.py build/rtl/wake.json \
		--kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
		--out build/rtl/wake.sp

# DRAWN CELLS AND THEIR EXTRACTED NETLISTS
# The PCells come from KLayout one at a time and are kept under build/pcells for the next run.
layout:
	$(PYTHON) layout/comparator.py
	$(PYTHON) layout/sampler.py

extract: layout
	signoff extract signoff/comparator.toml comparator
	signoff extract signoff/sampler.toml sampler

doc/comparator_layout.png: layout/comparator.py layout/drawing.py layout/render.py
	$(MAKE) --no-print-directory layout
	klayout -zz -r layout/render.py -rd gds=build/gds/comparator.gds -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd width=500 -rd height=1000

doc/sampler_layout.png: layout/sampler.py layout/drawing.py layout/render.py
	$(MAKE) --no-print-directory layout
	klayout -zz -r layout/render.py -rd gds=build/gds/sampler.gds -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd width=900 -rd height=300

# SEQUENCER NETLIST AT TRANSISTOR LEVEL
wake-check: rtl
	signoff sim $(CONFIG) wake_check --corner typ

# MAIN JOB: THE WHOLE MACRO AT THE TYPICAL CORNER
sim-typ: rtl
	signoff sim $(CONFIG) sim_typ --corner typ | tee build/sim_typ.log
	$(PYTHON) -m forhold.plot_sim build/signoff/forhold.sim.sim_typ/spec/sim_typ/typ/record.txt doc/sim_typ.png

# LONGER SWEEPS, RESULTS RECORDED UNDER build/
corners: rtl
	mkdir -p build/corners
	for bench in $(TRANSISTOR_BENCHES); do \
		for corner in $(CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner | tee build/corners/$$bench.$$corner.log; \
		done; \
	done

mismatch: rtl
	mkdir -p build/mismatch
	for bench in $(SEEDED_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typ --samples 30 --out build/mismatch/$$bench | tee build/mismatch/$$bench.log; \
	done

# PREAMPLIFIER STABILITY OVER TEN SEEDS AT SLOW_COLD
preamp-seeds:
	mkdir -p build/seeds
	signoff sim signoff/records/preamp_seeds.toml preamp_dc --corner slow_cold --samples 10 --out build/seeds/preamp_dc | tee build/seeds/preamp_dc.log
	signoff sim signoff/records/preamp_seeds.toml preamp_devices --corner slow_cold --samples 10 --schematic --out build/seeds/preamp_devices | tee build/seeds/preamp_devices.log

# CROSSINGS OF THE SUPPLY, PROCESS, TEMPERATURE AND PASSIVE RANGES
CROSSINGS := slow_cold_high_supply fast_hot_low_supply slow_fast_passives fast_slow_passives
CROSSING_BENCHES := th_ac th_tran preamp_dc decision wakeup

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

# One log a bench and crossing, so that make -j runs them side by side. A missed row is a result
# to record, so the run's status does not stop the others.
crossings: $(CROSSING_RUNS)

build/crossings/%.log: | rtl layout
	mkdir -p build/crossings
	-signoff sim signoff/records/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@.part
	mv $@.part $@

# WAKE-UP SEQUENCER IN ICARUS AND THROUGH THE STOCK OPENROAD FLOW
logic:
	$(PYTHON) scripts/logic_bench.py

flow:
	bash scripts/flow_wake.sh

# ERROR MODEL AT EVERY CORNER
# The model bench simulates the blocks at each corner and leaves its parameters in its run folder.
# make sfdr reads them from there, or from a whole sign-off run with
# MODEL_RUNS=build/signoff/forhold/spec/model.
MODEL_RUNS ?= build/signoff/forhold.sim.model/spec/model
RUN ?= make model at $(shell git rev-parse --short HEAD)

model: rtl layout
	mkdir -p build/model
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) | tee build/model/model.log

sfdr:
	$(PYTHON) -m forhold.sfdr $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner)/model_params.json) \
		--out doc --label "$(RUN)"

# DECISION TIME AGAINST OVERDRIVE AT EVERY CORNER, RECORDED FOR THE DATASHEET
decision-curve: rtl layout
	mkdir -p build/records
	signoff sim signoff/records/decision_overdrive.toml decision_overdrive \
		--corner $(subst $(eval) ,$(comma),$(CORNERS)) | tee build/records/decision_overdrive.log

# DATASHEET FROM THE LAST SIGN-OFF RUN OF EACH CONFIGURATION
curves:
	$(PYTHON) -m forhold.curves response --run "$(RUN)" --out doc/th_response.png
	$(PYTHON) -m forhold.curves offset --run "$(RUN)" --out doc/offset_cm.png

datasheet: curves
	$(PYTHON) -m forhold.datasheet --run "$(RUN)" --out doc/datasheet.md

# TESTS, SIGN-OFF AND THE OPEN LIST
test:
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations run beside the macro's, whose rows keep the eight cores busy
# for most of the run; their reports are printed once the macro's is done.
check: rtl layout test
	mkdir -p build/check
	status=0; others=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/check/$$name.out 2>&1 & others="$$others $$!:$$name"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for entry in $$others; do \
		wait $${entry%%:*} || status=1; \
		cat build/check/$${entry#*:}.out; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/rtl build/signoff build/corners build/mismatch build/logic build/flow build/model build/records
