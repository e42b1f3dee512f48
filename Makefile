# ranged-cutoff-highpass: build, tests and sign-off
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2
export TMPDIR := /tmp
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
export PYTHON_EXE

BENCHES := ac wakeup offset supply pdown pdown_blocks drift servo startup noise thd gateloop

.PHONY: all seq layout test signoff typical seq-sim mismatch crossings layout-png datasheet clean flow python-packages plot-packages

# Python packages that the measurement code, the tests and the layout scripts import,
# and the one that the plot scripts add
PYTHON_PACKAGES := pytest numpy klayout
PLOT_PACKAGES := matplotlib

all: seq layout

seq: build/seq/hpf_seq.spice

layout: build/layout/hpf_core.gds build/core/hpf_core.spice

build/layout/hpf_core.gds: layout/hpf_core.py layout/splitter.py layout/pseudores.py layout/ota.py
	mkdir -p build/layout
	klayout -zz -r layout/hpf_core.py

# the core's schematic for LVS, with the four blocks it instantiates
build/core/hpf_core.spice: cells/hpf_core.spice cells/hpf_splitter.spice cells/hpf_pseudores.spice cells/hpf_ota.spice cells/hpf_follower.spice
	mkdir -p build/core
	cat $^ > $@

layout-png: build/layout/hpf_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/hpf_core.gds doc/hpf_core_layout.png

build/seq/hpf_seq.v: rtl/hpf_seq.sv flow/synth_seq.ys
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -s flow/synth_seq.ys

build/seq/hpf_seq.spice: build/seq/hpf_seq.v flow/spice_seq.ys flow/sg13g2_supply_cells.v flow/hpf_seq_ports.v
	yosys -q -l build/seq/spice.log -s flow/spice_seq.ys

# the sequencer through the kit's OpenROAD flow, with its violations and slack
flow:
	bash flow/run_flow.sh

seq-sim: build/seq/hpf_seq_tb.vvp
	vvp -n build/seq/hpf_seq_tb.vvp

build/seq/hpf_seq_tb.vvp: rtl/hpf_seq.sv tb/hpf_seq_tb.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ tb/hpf_seq_tb.sv rtl/hpf_seq.sv

python-packages:
	python3 -m pip install -q $(PYTHON_PACKAGES)

plot-packages: python-packages
	python3 -m pip install -q $(PLOT_PACKAGES)

test: all python-packages
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

signoff: all
	signoff run signoff/hpf.toml

# the whole circuit at typical, one bench after another
typical: all python-packages
	for bench in $(BENCHES); do signoff sim signoff/hpf.toml $$bench --corner tt || exit 1; done

# outside CI: mismatch samples (the f_c ratio at three corners, the offset at tt) and the
# range crossings, each writing its doc page
mismatch: all
	python3 scripts/mismatch.py --samples 200 --fc-samples 100 --jobs 8

crossings: all
	python3 scripts/crossings.py --jobs 4

clean:
	rm -rf build

# Verilog-A model runs: the card comes from MODEL_CARD or $HPF_MODEL_CARD ({corner} is
# replaced by the corner), the model from MODEL_OSDI or else veriloga/hpf.va
.PHONY: mixed-sim records
MODEL_ARGS = $(if $(MODEL_CARD),--card '$(MODEL_CARD)') $(if $(MODEL_OSDI),--osdi '$(MODEL_OSDI)')
RECORDS_CORNER ?= tt

# the mixed-signal bench at typical, outside sign-off
mixed-sim:
	python3 benches/mixed.py --out build/mixed $(MODEL_ARGS)

# outside CI: electrode step with FR low and high, false restore and distortion records,
# writing doc/model_records.rst and its plot
# Without MODEL_CARD the card is fitted first by the model bench at RECORDS_CORNER.
RECORDS_FIT = build/records/fit/spec/model/$(RECORDS_CORNER)/hpf_model.params
records: all plot-packages
	$(if $(MODEL_CARD),,signoff sim signoff/hpf.toml model --corner $(RECORDS_CORNER) -j 1 --out build/records/fit)
	python3 scripts/model_records.py --corner $(RECORDS_CORNER) --out build/records --doc doc/model_records.rst \
	  $(if $(MODEL_CARD),$(MODEL_ARGS),--card $(RECORDS_FIT) $(if $(MODEL_OSDI),--osdi '$(MODEL_OSDI)') \
	  --source "the card that the model bench fitted at $(RECORDS_CORNER) in the same run")
	python3 scripts/plot_records.py build/records doc/electrode_step.png

# Verilog-A model for ngspice
.PHONY: model
model: build/model/hpf.osdi

build/model/hpf.osdi: veriloga/hpf.va
	mkdir -p build/model
	openvaf veriloga/hpf.va -o $@

# datasheet plots and f_c budget from the spec folder of a sign-off run, named by RUN_NAME
SIGNOFF_RUN ?= build/signoff/hpf/spec
datasheet: plot-packages
	python3 scripts/plot_datasheet.py $(SIGNOFF_RUN) --out doc
	python3 scripts/fc_budget.py $(SIGNOFF_RUN) doc/fc_budget.rst --source "$(RUN_NAME)"
