# TUNING LOGIC
TUNE_RTL := rtl/faiqua_tune.sv
COSIM_RTL := rtl/faiqua_tune_cosim.sv $(TUNE_RTL)
COSIM_DIR := build/cosim
COSIM_OBJ := $(COSIM_DIR)/obj
COSIM_SO := $(COSIM_DIR)/faiqua_tune_cosim.so
LOGIC_DIR := build/logic

# ngspice installs its Verilator shim beside the vlnggen script.
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: cosim logic

# D_COSIM LIBRARY
# The same steps as ngspice's vlnggen script, which takes its library name
# from a .v file and so cannot name this one. The library is linked under a
# new name and then renamed, because a run that has it loaded would crash if
# the file were rewritten in place.
cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_RTL) mk/logic.mk
	@test -f $(NGSPICE_SHIM)/verilator_shim.cpp || { echo "no verilator_shim.cpp under $(NGSPICE_SHIM)" >&2; exit 1; }
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_DIR)
	$(VERILATOR) --cc --no-timing --Mdir $(COSIM_OBJ) --prefix Vlng \
	  --top-module faiqua_tune_cosim -CFLAGS -fpic $(COSIM_RTL)
	sed -n -E 's/^[[:space:]]*VL_IN([0-9]+)\(&([^)]*)\);.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n -E 's/^[[:space:]]*VL_OUT([0-9]+)\(&([^)]*)\);.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n -E 's/^[[:space:]]*VL_INOUT([0-9]+)\(&([^)]*)\);.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	grep -q 'VL_DATA(16,din,10,0)' $(COSIM_OBJ)/inputs.h
	grep -q 'VL_DATA(8,dout,6,0)' $(COSIM_OBJ)/outputs.h
	$(VERILATOR) --cc --no-timing --build --exe --Mdir $(COSIM_OBJ) --prefix Vlng \
	  --top-module faiqua_tune_cosim -CFLAGS -fpic -CFLAGS -I$(NGSPICE_SHIM) \
	  $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(COSIM_RTL)
	g++ --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@.new
	mv -f $@.new $@

# LOGIC BENCHES
# The Icarus testbenches, then the logic in d_cosim around the model's
# replica (faiqua.logic_cosim), whose cosim_failures are added into the
# testbench's failures. Only the two figure lines reach stdout and the logs
# stay in build/logic. A failed build or run, or a missing or repeated figure
# line, stops the target. The d_cosim library and the model are built by
# their own makes, so that their output goes to the logs.
logic:
	@mkdir -p $(LOGIC_DIR)
	@$(MAKE) --no-print-directory -f mk/logic.mk cosim > $(LOGIC_DIR)/cosim_build.log 2>&1 \
	  || { cat $(LOGIC_DIR)/cosim_build.log >&2; exit 1; }
	@$(MAKE) --no-print-directory -f mk/model.mk model > $(LOGIC_DIR)/model_build.log 2>&1 \
	  || { cat $(LOGIC_DIR)/model_build.log >&2; exit 1; }
	@$(IVERILOG) -g2012 -Wall -o $(LOGIC_DIR)/tune_tb.vvp -s faiqua_tune_tb \
	  tb/faiqua_tune_tb.sv tb/faiqua_replica_model.sv $(TUNE_RTL) > $(LOGIC_DIR)/tune_tb_build.log 2>&1 \
	  || { cat $(LOGIC_DIR)/tune_tb_build.log >&2; exit 1; }
	@$(IVERILOG) -g2012 -Wall -o $(LOGIC_DIR)/reset_tb.vvp -s faiqua_tune_reset_tb \
	  tb/faiqua_tune_reset_tb.sv $(TUNE_RTL) > $(LOGIC_DIR)/reset_tb_build.log 2>&1 \
	  || { cat $(LOGIC_DIR)/reset_tb_build.log >&2; exit 1; }
	@$(VVP) -n $(LOGIC_DIR)/tune_tb.vvp > $(LOGIC_DIR)/tune_tb.log 2>&1 \
	  || { cat $(LOGIC_DIR)/tune_tb.log >&2; exit 1; }
	@$(VVP) -n $(LOGIC_DIR)/reset_tb.vvp > $(LOGIC_DIR)/reset_tb.log 2>&1 \
	  || { cat $(LOGIC_DIR)/reset_tb.log >&2; exit 1; }
	@$(PYTHON) -m faiqua.logic_cosim --out $(LOGIC_DIR)/cosim > $(LOGIC_DIR)/cosim.log 2>&1 \
	  || { cat $(LOGIC_DIR)/cosim.log >&2; exit 1; }
	@grep '^FAIL' $(LOGIC_DIR)/tune_tb.log $(LOGIC_DIR)/reset_tb.log $(LOGIC_DIR)/cosim.log >&2 || true
	@bench=$$(grep -c -E '^failures = [0-9]+$$' $(LOGIC_DIR)/tune_tb.log); \
	  cosim=$$(grep -c -E '^cosim_failures = [0-9]+$$' $(LOGIC_DIR)/cosim.log); \
	  test "$$bench" = 1 || { echo "no single failures line in $(LOGIC_DIR)/tune_tb.log" >&2; exit 1; }; \
	  test "$$cosim" = 1 || { echo "no single cosim_failures line in $(LOGIC_DIR)/cosim.log" >&2; exit 1; }; \
	  bench=$$(sed -n -E 's/^failures = ([0-9]+)$$/\1/p' $(LOGIC_DIR)/tune_tb.log); \
	  cosim=$$(sed -n -E 's/^cosim_failures = ([0-9]+)$$/\1/p' $(LOGIC_DIR)/cosim.log); \
	  echo "failures = $$((bench + cosim))"
	@grep -E '^unknown_outputs = [0-9]+$$' $(LOGIC_DIR)/reset_tb.log \
	  || { echo "no unknown_outputs line in $(LOGIC_DIR)/reset_tb.log" >&2; exit 1; }
