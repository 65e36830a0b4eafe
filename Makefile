SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/kapwell.toml
RECORDS  := bench/records.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model layout flow sim qth qth-samples crossed terms vmon test check signoff well-cap copy-ratio loop-peak \
        budget bias-out mismatch net-current plots clean

LAYOUTS  := conveyor comparator

all: rtl model layout

# LOGIC
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# MODEL
model: build/model/kapwell.osdi

build/model/kapwell.osdi: model/kapwell.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# SEQUENCER PLACE AND ROUTE
flow: rtl
	$(PYTHON) flow/run.py

# LAYOUT
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py circuits/%.spice
	mkdir -p $(dir $@)
	$(PYTHON) layout/$*.py $@

# MAIN JOB
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) strike --corner tt --samples 0 --at q_fc=120 --at tr_ps=50 --at tf_ps=200 \
	    | grep '^strike '

CORNER   ?= tt

qth: rtl layout
	$(PYTHON) -m kapwell.measure --config $(CONFIG) --corner $(CORNER)

qth-samples: rtl layout
	$(PYTHON) -m kapwell.measure --config $(CONFIG) --corner $(CORNER) --samples --low 20 --high 130

crossed: rtl layout
	$(PYTHON) -m kapwell.crossed --config $(CONFIG) --table doc/crossed.rst

# threshold charge split into its drain and node terms at the five corners, for the design notes
terms: rtl model layout
	$(PYTHON) -m kapwell.terms --table doc/threshold_terms.rst

vmon: rtl layout
	$(PYTHON) -m kapwell.vmon --config $(CONFIG)

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

check: test signoff

# RECORDED RUNS
well-cap:
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    $(SIGNOFF) sim $(RECORDS) well_cap --corner $$corner || exit 1; \
	done

copy-ratio:
	@for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(RECORDS) copy_ratio --corner $$corner || exit 1; \
	done

# The standing leakage equals the sink's rise above rest in a 120 fC strike, read from the sink_peak run.
loop-peak:
	@extra=$$($(SIGNOFF) sim $(RECORDS) sink_peak --corner tt --schematic | sed -n 's/.*standing_extra_ua=\([0-9.]*\).*/\1/p'); \
	test -n "$$extra" || { echo "sink_peak printed no standing_extra_ua" >&2; exit 1; }; \
	echo "sink rise above rest: $$extra uA"; \
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0 --at ileak_ua=$$extra

# armed current block by block and stage by stage, conveyor stages from the schematic
budget:
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    $(SIGNOFF) sim $(RECORDS) budget --corner $$corner --schematic --samples 0 | grep '^budget ' || exit 1; \
	done

bias-out:
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) bias_out --corner $$corner --samples 0 | grep '^bias_out ' || exit 1; \
	done

# mismatch by matched group on the extracted core at ss_cold and ff_hot, for the design notes
mismatch: model layout
	$(PYTHON) -m kapwell.mismatch --table doc/mismatch.rst

# conveyor current into a held IOUT, nominal at the five corners and under mismatch at ss_cold and ff_hot
net-current:
	$(PYTHON) -m kapwell.net_current --table doc/net_current.rst

SEQUENCER_GDS := build/flow/results/sky130hd/sequencer/base/6_final.gds

plots: rtl model layout flow
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(PYTHON) layout/render.py $(SEQUENCER_GDS) doc/sequencer_layout.png 480

clean:
	rm -rf build
