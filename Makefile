PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

BUILD := build
RTL_OUT := $(BUILD)/rtl

.PHONY: all synth sim plots check test converge gains-tight crossings modes-corners flow model logic clean

all: synth layout model

# synthesis of kf_ctrl
synth: $(RTL_OUT)/kf_ctrl.spice

# abc hangs when TMPDIR is long, so Yosys gets a short one
$(RTL_OUT)/kf_ctrl.v: rtl/kf_ctrl.sv scripts/synth.tcl scripts/kf_ctrl_set_map.v
	mkdir -p $(RTL_OUT)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(RTL_OUT) yosys -q -l $(RTL_OUT)/kf_ctrl.yosys.log -c scripts/synth.tcl

$(RTL_OUT)/kf_ctrl.spice: $(RTL_OUT)/kf_ctrl.v scripts/mapped_to_spice.py
	$(PYTHON) scripts/mapped_to_spice.py $< --top kf_ctrl --supply dvdd --ground dvss --max-flip-flops 24 \
		--kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice \
		--kit-verilog $(STDCELL)/verilog/sg13g2_stdcell.v -o $@

# whole channel at the typical corner
sim: synth
	signoff sim signoff/kaoflux.toml chan --corner typical > build/sim.chan.txt
	grep -E '^(rate_error_pct|wake_us|count_error_pct) = ' build/signoff/kaoflux.sim.chan/spec/chan/typical/command.log

# datasheet plots from the spec folder of a signoff run (needs matplotlib)
RUN ?= $(BUILD)/signoff/kaoflux/spec

plots:
	$(PYTHON) scripts/plot_loop.py $(RUN)/pm -o doc/plots/loop_gain.png
	$(PYTHON) scripts/plot_qc.py $(RUN)/qc -o doc/plots/qc_codes.png
	$(PYTHON) scripts/plot_rate.py $(RUN)/model -o doc/plots/rate_sweep.png
	$(PYTHON) scripts/plot_chan.py $(RUN)/chan/typical -o doc/plots/chan_typical.png

# drawn core and its picture (needs the kit's PCells and klayout)
PYTHON_EXE ?= $(PYTHON)
.PHONY: layout

layout: $(BUILD)/gds/kf_core.gds

$(BUILD)/gds/kf_core.gds: layout/kf_core.py cells/kf_core.spice cells/kf_injector.spice cells/kf_ota.spice
	$(PYTHON_EXE) layout/kf_core.py -o $@

doc/plots/kf_core_layout.png: $(BUILD)/gds/kf_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< -o $@

# the project's own tests, as CI runs them
check:
	$(PYTHON) -m pytest -q tests

test: check

# channel model, run as vvp build/model/kf_run.vvp +kf_params=FILE +current=AMPS
model: $(BUILD)/model/kf_run.vvp

$(BUILD)/model/kf_run.vvp: model/kf_run.sv model/kf_channel.sv rtl/kf_ctrl.sv
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $@ $^

# logic bench around the model and reset test of kf_ctrl
logic:
	$(PYTHON) scripts/logic_bench.py

# chan at typical with gear and reltol 1e-4 against the default tolerances
converge: synth
	sh scripts/converge.sh

# packet gains of model_int and model_int_groups at reltol 1e-4 at every corner, outside CI
GAINS := $(BUILD)/gains/signoff/spec
gains-tight: layout
	mkdir -p $(BUILD)/gains
	signoff sim benches/tight.toml model_int model_int_groups --out $(BUILD)/gains/signoff > $(BUILD)/gains/model_int.txt 2>&1
	for corner in typical slow fast; do \
		echo "$$corner:"; \
		$(PYTHON) scripts/model_bench.py --gains-of $(GAINS)/model_int/$$corner/run.log \
			$(GAINS)/model_int_groups/$$corner/run.log || exit 1; \
	done

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := ota pm qc asym startup cmp
crossings: layout
	mkdir -p $(BUILD)/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench > $(BUILD)/crossings/$$bench.txt 2>&1 || status=1; \
		grep -E "^(row|$$bench )" $(BUILD)/crossings/$$bench.txt; \
	done; exit $$status

# mode decks at the slow and fast corners, outside CI
modes-corners: synth
	mkdir -p $(BUILD)/modes
	signoff sim signoff/kaoflux.toml rate40 --corner slow,fast --out $(BUILD)/modes/signoff > $(BUILD)/modes/rate40.txt 2>&1; \
		status=$$?; grep -h '^row' $(BUILD)/modes/rate40.txt; exit $$status

# kf_ctrl through the kit's stock OpenROAD flow, work folder in build/flow
flow:
	sh flow/run.sh

clean:
	rm -rf $(BUILD)
