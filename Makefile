# sortdac build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout layout-png test convert clean

all: netlists rtl layout

# eight DC inputs at tt
convert: all
	signoff sim signoff/sortdac.toml conversion --corner tt

# tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test
	signoff run signoff/sortdac.toml
	signoff run signoff/cdac_array.toml

# leaf netlists
netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# capacitor array layout and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/cdac_array.gds

build/layout/cdac_array.gds: layout/cdac_array.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/cdac_array.log 2>&1 \
		|| { cat build/layout/cdac_array.log; exit 1; }
	@grep '^cdac_array:' build/layout/cdac_array.log
	@test -s $@

layout-png: build/layout/cdac_array.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/plots/cdac_array.png \
		--caption "cdac_array as drawn by layout/cdac_array.tcl, picture by tools/layout_png.py"

# SAR logic, its d_cosim libraries and its testbench
LOGIC_RTL := rtl/sar_logic.sv rtl/sar_ctrl.sv rtl/order_reg.sv rtl/unit_map.sv rtl/clock_gate.sv
VLNGGEN := ngspice vlnggen -- --build-jobs 2 --no-timing

.PHONY: logic-test flow

rtl: build/rtl/sar_logic.so build/rtl/conversion_host.so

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

build/rtl/order_table.svh: tools/order_builder.py tests/cases/unit_values.txt
	@mkdir -p build/rtl
	$(PYTHON) tools/order_builder.py tests/cases/unit_values.txt --svh $@

logic-test: $(LOGIC_RTL) tests/logic/tb_sar_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/tb_sar_logic.vvp $^
	vvp -n build/logic/tb_sar_logic.vvp | tee build/logic/tb_sar_logic.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/logic/tb_sar_logic.log

# SAR logic through the OpenROAD flow
flow:
	flow/run_flow.sh build/flow
