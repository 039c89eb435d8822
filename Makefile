# sortdac build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl model layout layout-png test signoff-sortdac signoff-blocks convert clean sweep linearity spectrum

all: netlists rtl model layout

# eight DC inputs at tt
convert: all
	signoff sim signoff/sortdac.toml conversion --corner tt

# tests and sign-off
# The converter's configuration and the three block configurations run side by side, the blocks on two
# of the eight cores, and make prints each one's output whole when it ends.
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff-sortdac signoff-blocks

# Each run starts from a plain environment, without this make's job flags.
SIGNOFF_RUN := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run

signoff-sortdac:
	$(SIGNOFF_RUN) signoff/sortdac.toml

signoff-blocks:
	$(SIGNOFF_RUN) -j 2 signoff/cdac_array.toml
	$(SIGNOFF_RUN) -j 2 signoff/comparator.toml
	$(SIGNOFF_RUN) -j 2 signoff/sampling_switch.toml

# leaf netlists
netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# drawn leaf cells and the picture of the array
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# Each drawn leaf has its own Magic script, layout/CELL.tcl, which prints its
# progress on lines that begin with its name.
LAYOUT_CELLS := cdac_array top_switch comparator_bias bias_decap sr_latch strongarm preamp bootstrap_switch

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# leaves drawn as one row of generated devices
build/layout/top_switch.gds build/layout/comparator_bias.gds build/layout/sr_latch.gds: layout/devices.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
		|| { cat build/layout/$*.log; exit 1; }
	@grep '^$*:' build/layout/$*.log
	@test -s $@

COMPARATOR_LEAVES := preamp comparator_bias bias_decap strongarm sr_latch
SWITCH_LEAVES := bootstrap_switch top_switch

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/cdac_array.gds doc/plots/cdac_array.png \
		--caption "cdac_array as drawn by layout/cdac_array.tcl, picture by tools/layout_png.py"
	$(PYTHON_EXE) tools/layout_png.py $(COMPARATOR_LEAVES:%=build/layout/%.gds) doc/plots/comparator_layout.png \
		--layers devices --width 1200 \
		--caption "comparator leaves as drawn by their scripts in layout/, picture by tools/layout_png.py"
	$(PYTHON_EXE) tools/layout_png.py $(SWITCH_LEAVES:%=build/layout/%.gds) doc/plots/sampling_switch_layout.png \
		--layers devices --width 900 \
		--caption "bootstrap_switch and top_switch as drawn by their scripts in layout/, picture by tools/layout_png.py"

# SAR logic and its d_cosim libraries
LOGIC_RTL := rtl/sar_logic.sv rtl/sar_ctrl.sv rtl/order_reg.sv rtl/unit_map.sv rtl/clock_gate.sv
VLNGGEN := ngspice vlnggen -- --build-jobs 2 --no-timing

.PHONY: flow

rtl: build/rtl/sar_logic.so build/rtl/conversion_host.so build/rtl/measurement_host.so

# Verilator lists ports by storage size, so each build checks the port order
# that the SPICE bridges assume.
# Both libraries define the same Verilator classes and d_cosim opens them
# with RTLD_GLOBAL, so each is linked again with -Bsymbolic to keep its own.
cosim_link = cd $(1)/_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
	-pthread -lpthread -Wl,-Bsymbolic -o $(abspath $(2))

cosim_ports = test "$$(sed -n 's/^VL_DATA([^,]*,\([A-Za-z0-9_]*\),.*/\1/p' $(1)/_obj_dir/$(2) | xargs)" = "$(3)" \
	|| { echo "ERROR $(1): $(2) does not list $(3)"; exit 1; }

build/rtl/sar_logic.so: rtl/sar_logic_cosim.sv $(LOGIC_RTL)
	rm -rf build/rtl/sar_logic && mkdir -p build/rtl/sar_logic
	cd build/rtl/sar_logic && $(VLNGGEN) --top-module sar_logic_cosim $(abspath $^) > vlnggen.log 2>&1
	$(call cosim_ports,build/rtl/sar_logic,inputs.h,controls)
	$(call cosim_ports,build/rtl/sar_logic,outputs.h,up_p_high up_p_low up_n_high up_n_low switches status)
	$(call cosim_link,build/rtl/sar_logic,$@)

build/rtl/conversion_host.so: benches/host/conversion_host.sv build/rtl/order_table.svh
	rm -rf build/rtl/conversion_host && mkdir -p build/rtl/conversion_host
	cd build/rtl/conversion_host && $(VLNGGEN) --top-module conversion_host -I$(abspath build/rtl) $(abspath $<) > vlnggen.log 2>&1
	$(call cosim_ports,build/rtl/conversion_host,inputs.h,observed up_p_high up_p_low up_n_high up_n_low)
	$(call cosim_ports,build/rtl/conversion_host,outputs.h,drive)
	$(call cosim_link,build/rtl/conversion_host,$@)

build/rtl/measurement_host.so: benches/host/measurement_host.sv
	rm -rf build/rtl/measurement_host && mkdir -p build/rtl/measurement_host
	cd build/rtl/measurement_host && $(VLNGGEN) --top-module measurement_host $(abspath $<) > vlnggen.log 2>&1
	$(call cosim_ports,build/rtl/measurement_host,inputs.h,observed)
	$(call cosim_ports,build/rtl/measurement_host,outputs.h,drive)
	$(call cosim_link,build/rtl/measurement_host,$@)

build/rtl/order_table.svh: tools/order_builder.py tests/cases/unit_values.txt
	@mkdir -p build/rtl
	$(PYTHON) tools/order_builder.py tests/cases/unit_values.txt --svh $@

# real-number model under the model benches
MODEL_SOURCES := model/model_support.sv model/sampler_model.sv model/cdac_model.sv model/comparator_model.sv \
	model/sortdac_model.sv $(LOGIC_RTL) benches/model_harness.sv

model: build/model/model_harness

build/model/model_harness: $(MODEL_SOURCES)
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -j 2 -Wno-TIMESCALEMOD --top-module model_harness \
		-Mdir build/model/obj $^ > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/Vmodel_harness $@

# model runs outside CI, results committed under doc/results with their plots
LINEARITY_CORNER ?= ff_hot

sweep: all
	signoff sim signoff/sortdac.toml model_sweep --corner tt --out build/sweep
	@mkdir -p doc/results
	{ echo "# written by make sweep: benches/model_sorting.py through signoff sim, tt block parameters"; \
	  cat build/sweep/spec/model_sweep/tt/sweep.csv; } > doc/results/sweep.csv
	$(PYTHON) tools/plots.py sweep doc/results/sweep.csv doc/plots/sweep.png \
		--caption "make sweep: model, 200 seeds a point, tt block parameters"

linearity: all
	signoff sim signoff/sortdac.toml model_linearity --corner $(LINEARITY_CORNER) --samples 2 --out build/linearity
	@mkdir -p doc/results
	{ echo "# written by make linearity: benches/model_linearity.py through signoff sim, $(LINEARITY_CORNER) sample 1"; \
	  cat build/linearity/spec/model_linearity/$(LINEARITY_CORNER)_sample_1/linearity.csv; } > doc/results/linearity.csv
	$(PYTHON) tools/plots.py linearity doc/results/linearity.csv doc/plots/linearity.png \
		--caption "make linearity: model, code density, $(LINEARITY_CORNER) block parameters, mismatch sample 1"

# logic bench around the model, reset test, power workload
MODEL_RTL := $(filter model/%,$(MODEL_SOURCES))
ICARUS := iverilog -g2012 -Wall -Wno-timescale
LOGIC_VCD ?= build/logic/sar_logic.vcd

.PHONY: logic-bench logic-reset logic-vcd

build/logic/logic_bench.vvp: $(LOGIC_RTL) $(MODEL_RTL) tests/logic/logic_bench.sv
	@mkdir -p build/logic
	$(ICARUS) -o $@ $^

build/logic/logic_reset.vvp: $(LOGIC_RTL) tests/logic/logic_reset.sv
	@mkdir -p build/logic
	$(ICARUS) -o $@ $^

build/logic/built_order.txt: tools/order_builder.py tests/cases/unit_values.txt
	@mkdir -p build/logic
	$(PYTHON) tools/order_builder.py tests/cases/unit_values.txt --out $@

# Each run must end on its one figure line, because a run that stops early
# can still leave vvp with exit status 0.
logic_run = bash -o pipefail -c 'vvp -n $(1) $(3) | tee $(2)' \
	&& test "$$(grep -c '^$(4) = [0-9]*$$' $(2))" = 1 \
	|| { echo "ERROR $(1): the run did not finish with one '$(4)' line"; exit 1; }

logic-bench: build/logic/logic_bench.vvp
	@$(call logic_run,$<,build/logic/logic_bench.log,,failures)

logic-reset: build/logic/logic_reset.vvp
	@$(call logic_run,$<,build/logic/logic_reset.log,,unknown_outputs)

logic-vcd: build/logic/logic_bench.vvp build/logic/built_order.txt
	@$(call logic_run,$<,build/logic/logic_vcd.log,+vcd=$(LOGIC_VCD) +order=build/logic/built_order.txt,failures)

SPECTRUM_CORNER ?= ff_hot
SPECTRUM_SAMPLE ?= 2

spectrum: all
	signoff sim signoff/sortdac.toml model_sndr --corner $(SPECTRUM_CORNER) --samples 2 --out build/spectrum
	$(PYTHON) tools/plots.py spectrum build/spectrum/spec/model_sndr/$(SPECTRUM_CORNER)_sample_$(SPECTRUM_SAMPLE)/sine_codes.txt \
		doc/plots/spectrum.png --cycles 4091 \
		--caption "make spectrum: model, $(SPECTRUM_CORNER) block parameters, mismatch sample $(SPECTRUM_SAMPLE), 8192 points"

# SAR logic through the OpenROAD flow
flow:
	flow/run_flow.sh build/flow
