SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= pulse
CORNER ?= tt
BLOCK ?= pushpull
SAMPLES ?= 0
PYTHON_EXE ?= python3
COSIM_IMAGE = build/cosim/sequencer.vvp

.PHONY: check test signoff pending sim block pulse layout model model-records typical-op nodesets bench-cpu clean mirrors vdda-sweep biasgen-margins crossings low-codes sequencer flow

check: test signoff pending

test:
	python3 -m pytest -q tests

signoff: layout model cosim
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "sign-off wall time for $$config: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every bench simulates the core from its extraction, and the model and d_cosim benches load their builds
sim: layout model cosim
	$(SIGNOFF) sim signoff/hamstim.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

block:
	tools/runblock.sh $(BLOCK) $(CORNER)

pulse: layout
	python3 tools/pulse.py

# the Icarus image that the cosim bench loads through d_cosim
.PHONY: cosim
cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

# the benches' starting points, written again after any change to the cells or the layout
NODESET_BENCHES = pulse compliance misuse vdddloss detector linearity_start

typical-op: layout
	python3 tools/typical_op.py

nodesets: typical-op
	@for bench in $(NODESET_BENCHES); do python3 tools/nodeset.py -j 2 --start benches/pulse.nodeset benches/$$bench.sp || exit 1; done

# one bench's starting points alone, for example nodeset-linearity_start
nodeset-%: layout
	python3 tools/nodeset.py -j 2 --start benches/pulse.nodeset benches/$*.sp

bench-cpu:
	python3 tools/benchcpu.py --runs signoff/hamstim.toml
	python3 tools/benchcpu.py build/signoff/hamstim

model: build/model/hamstim.osdi

build/model/hamstim.osdi: model/hamstim.va
	mkdir -p build/model
	openvaf $< -o $@

model-records: model layout
	python3 tools/model_records.py

layout:
	$(PYTHON_EXE) layout/core.py
	$(SIGNOFF) extract signoff/core.toml core
	python3 layout/pexmerge.py build/extracted/core.spice build/extracted/core_merged.spice cells/core.sp cells/pushpull.sp cells/trim.sp

mirrors vdda-sweep biasgen-margins crossings low-codes:
	python3 tools/records.py $@

sequencer:
	python3 benches/sequencer.py

flow:
	bash flow/run.sh

clean:
	rm -rf build
