PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
STEP_RUN := build/signoff/scalp.sim.step/spec/step/tt_vdd_1.08

.PHONY: all rtl model layout step test unit signoff gmid cpu crossings falling response lock clean

all: step

rtl:
	$(MAKE) -C rtl all

# the real-number model, in icarus and verilator
model:
	$(MAKE) -C model all

# integ1 core and its device netlist, for signoff/integ1.toml, and the wiring of its ph1 loop
# for the loop bench
LOOP_NETS := s1:gl:dpt:dpb:cpr:cpl:v1
layout:
	$(MAKE) -C layout all
	$(SIGNOFF) extract signoff/scalp.toml integ1
	$(PYTHON) -m scalp.wires build/extracted/integ1.spice --nets $(LOOP_NETS) --out build/layout/integ1_wires.spice

step: rtl
	$(SIGNOFF) sim signoff/scalp.toml step --corner tt --at vdd=1.08 | tee build/step.txt
	$(PYTHON) -m scalp.plot step $(STEP_RUN) build/step.png --netlist "integ1 extracted"

test: unit signoff

unit: rtl model
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

signoff: rtl model layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "$(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

gmid:
	$(PYTHON) -m scalp.gmid

# cost of a whole-filter period, a benchmark outside CI (make cpu CPU_CORNER=slow for another corner)
CPU_CORNER ?= tt
cpu: rtl
	$(SIGNOFF) sim crossings/scalp.toml cpu --corner $(CPU_CORNER) --out build/cpu_$(CPU_CORNER)

# rising input step at the slow corner, held to the same f3db and dc gain limits, outside CI
falling: rtl
	$(SIGNOFF) sim crossings/scalp.toml step --corner slow --at step_sign=1 --out build/falling

# each block's shortest bench at the corners between the sign-off corners, outside CI
CROSSING_CORNERS := ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs
CROSSING_BENCHES := tgate rshunt ota loop loop_out startup ctrl phasegen comparator integ1 integ2 outstage
crossings: rtl
	$(SIGNOFF) sim crossings/scalp.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 --out build/crossings

# the model's frequency response from 10 hz to 60 khz against the ideal h(z), outside ci, with the
# parameters of the last model bench run at tt (RESPONSE_PARAMS=... for another)
RESPONSE_PARAMS ?= build/signoff/scalp.sim.model_blocks/spec/model_blocks/tt/model_params.json
response: model
	$(PYTHON) -m scalp.response --params $(RESPONSE_PARAMS) --out build/response

# copy of the locked limits; run by hand when the lock changes
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
