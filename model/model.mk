VERILATOR ?= verilator
MODEL_SOURCES := model/qdsm_model.sv model/qdsm_tb.sv
MODEL_BINARY := build/model/qdsm_tb

# The C++ flags come after Verilator's own -Os, so -O2 wins
$(MODEL_BINARY): $(MODEL_SOURCES) model/model.mk
	@mkdir -p build/model
	$(VERILATOR) --binary --timing --no-sched-zero-delay --top-module qdsm_tb \
	  -Mdir build/model/obj -CFLAGS -O2 -o ../qdsm_tb $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -30 build/model/verilator.log; exit 1; }
