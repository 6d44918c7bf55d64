# cupchop build, benches and tests
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/cupchop.toml
CORNER ?= tt

.PHONY: all setup rtl gates netlists wake gain model-records test signoff clean

all: rtl gates netlists layout extracted

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk

# controller as kit standard cells, for the standby bench
gates: build/rtl/cupchop_ctrl_gates.spice

build/rtl/cupchop_ctrl_gates.spice: rtl/cupchop_ctrl.sv scripts/synth_ctrl.sh
	sh scripts/synth_ctrl.sh

netlists:
	$(PYTHON) circuits/gen_cap_array.py
	$(PYTHON) benches/gen_rail_steps.py

# main job: one wake at the typical corner, without mismatch
wake: setup all
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 --at vcm=0.6

gain: setup all
	signoff sim $(CONFIG) gain --corner $(CORNER) --at vcm=0.6

# the model's long records, from its parameters at the typical corner
MODEL_RUN := build/signoff/cupchop.sim.model/spec/model/tt
model-records: setup all
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/records.py $(MODEL_RUN)/parameters.json --json build/model_records.json \
	  --plot doc/plots/model_records.png

test: setup all layout-rules
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf build
