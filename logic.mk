# Controller build for ngspice d_cosim

LOGIC_DIR := build/logic
LOGIC_OBJ := $(LOGIC_DIR)/obj
LOGIC_RTL := rtl/tamis_ctrl.sv rtl/tamis_ctrl_cosim.sv
LOGIC_SO := $(LOGIC_DIR)/tamis_ctrl_cosim.so
LOGIC_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
VERILATE := verilator --Mdir $(LOGIC_OBJ) --prefix Vlng --top-module tamis_ctrl_cosim -Irtl --CFLAGS -fpic

.PHONY: logic-lib logic-test logic logic-bench

logic-lib: $(LOGIC_SO)

# These are the steps of ngspice's vlnggen script. It is not called itself because it names
# its library after the first .v argument and so writes .so for SystemVerilog sources.
$(LOGIC_SO): $(LOGIC_RTL) rtl/tamis_weights.svh logic.mk
	@test -f $(LOGIC_SHIM)/verilator_shim.cpp || { echo "no verilator_shim.cpp in $(LOGIC_SHIM)"; exit 1; }
	rm -rf $(LOGIC_OBJ) && mkdir -p $(LOGIC_OBJ)
	$(VERILATE) --cc $(LOGIC_RTL)

# write the shim's port tables from the model's header
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(LOGIC_OBJ)/Vlng.h > $(LOGIC_OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(LOGIC_OBJ)/Vlng.h > $(LOGIC_OBJ)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(LOGIC_OBJ)/Vlng.h > $(LOGIC_OBJ)/inouts.h

# stop if Verilator lists the ports in another order than spice/tamis_logic.spice expects
	test "$$(sed 's/VL_DATA([0-9]*,\([a-z_]*\),.*/\1/' $(LOGIC_OBJ)/outputs.h | tr '\n' ' ')" = "pins_events pins_analog pins_digital "
	test "$$(sed 's/VL_DATA([0-9]*,\([a-z_]*\),.*/\1/' $(LOGIC_OBJ)/inputs.h | tr '\n' ' ')" = "pins_in pins_tdset "

# compile the model with the shim and link the library
	$(VERILATE) --CFLAGS -I$(LOGIC_SHIM) --cc --build --build-jobs 2 --exe \
	  $(LOGIC_SHIM)/verilator_main.cpp $(LOGIC_SHIM)/verilator_shim.cpp $(LOGIC_RTL)
	g++ --shared $(LOGIC_OBJ)/verilator_shim.o $(LOGIC_OBJ)/verilated.o $(LOGIC_OBJ)/verilated_threads.o \
	  $(LOGIC_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

logic-test: $(LOGIC_SO)
	$(PYTHON) -m pytest -v tests/test_ctrl_logic.py tests/test_ctrl_cosim.py

# testbench and reset test, then the OpenROAD flow
# run the flow even when the testbench misses a row, and fail at the end
logic:
	@status=0; $(MAKE) logic-bench || status=1; $(MAKE) flow || status=1; exit $$status

# the bench takes the drift windows from block simulations, so it runs under signoff
logic-bench:
	signoff sim signoff/tamis.toml logic --corner tt_1v20_27 --samples 0 --out build/sim/logic
