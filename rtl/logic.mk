# CONFIGURATION LOGIC
# The bench of qdsm_cfg around the model in Verilator, and its reset test in Icarus.
LOGIC_MODEL := model/qdsm_model.sv
LOGIC_VERILATOR := verilator --binary --timing --no-sched-zero-delay -CFLAGS -O2 --build-jobs 2

.PHONY: logic

logic: build/logic/qdsm_cfg_tb build/logic/qdsm_cfg_reset_tb.vvp

build/logic/qdsm_cfg_tb: rtl/qdsm_cfg_tb.sv rtl/qdsm_cfg.sv $(LOGIC_MODEL)
	@mkdir -p build/logic
	$(LOGIC_VERILATOR) --top-module qdsm_cfg_tb -Mdir build/logic/qdsm_cfg_tb.obj -o ../qdsm_cfg_tb $^ \
	  > build/logic/verilator.log 2>&1 || { tail -20 build/logic/verilator.log; exit 1; }

build/logic/qdsm_cfg_reset_tb.vvp: rtl/qdsm_cfg_reset_tb.sv rtl/qdsm_cfg.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^
