# Calibration logic as a d_cosim library for ngspice
#
# These steps are the ones `ngspice vlnggen` runs. We call Verilator ourselves because vlnggen
# names its output after the first *.v argument (ours are *.sv) and always exits with 0.
# The first Verilator run only writes Vlng.h, from which the shim's port tables are cut.

RTL_SOURCES := rtl/cupchop_ctrl.sv rtl/cupchop_cosim.sv
RTL_TOP := cupchop_cosim
RTL_BUILD := build/rtl
RTL_OBJ := $(RTL_BUILD)/$(RTL_TOP)_obj
NGSPICE_SHIM ?= $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/src
VERILATOR ?= verilator
VERILATOR_FLAGS := --prefix Vlng --top-module $(RTL_TOP) --x-initial-edge --CFLAGS -fpic

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/$(RTL_TOP).so

$(RTL_BUILD)/$(RTL_TOP).so: $(RTL_SOURCES) mk/rtl.mk
	rm -rf $(RTL_OBJ)
	mkdir -p $(RTL_OBJ)
	$(VERILATOR) --Mdir $(RTL_OBJ) $(VERILATOR_FLAGS) --cc $(RTL_SOURCES)
	echo '/* Generated code: do not edit. */' > $(RTL_OBJ)/inputs.h
	echo '/* Generated code: do not edit. */' > $(RTL_OBJ)/outputs.h
	echo '/* Generated code: do not edit. */' > $(RTL_OBJ)/inouts.h
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(RTL_OBJ)/Vlng.h >> $(RTL_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(RTL_OBJ)/Vlng.h >> $(RTL_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(RTL_OBJ)/Vlng.h >> $(RTL_OBJ)/inouts.h
	$(VERILATOR) --Mdir $(RTL_OBJ) $(VERILATOR_FLAGS) --CFLAGS -I$(NGSPICE_SHIM) \
	  --cc --build --exe $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp \
	  $(RTL_SOURCES)
	$(CXX) -shared $(RTL_OBJ)/verilator_shim.o $(RTL_OBJ)/verilated.o $(RTL_OBJ)/verilated_threads.o \
	  $(RTL_OBJ)/Vlng__ALL.a -pthread -o $@

rtl-clean:
	rm -rf $(RTL_BUILD)/$(RTL_TOP).so $(RTL_OBJ)
