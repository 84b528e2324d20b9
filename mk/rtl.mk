# The logic (mdll_ctrl and its d_cosim wrapper) with Icarus Verilog; paths from the project root.
#   make rtl          build/rtl/mdll_cosim.vvp, the image that ngspice's d_cosim runs (simulation="ivlng"), and
#                     build/rtl/duty_cosim.vvp, the duty trim and spread alone (the duty bench)
#   make rtl-bench    builds and runs the Icarus benches in tests/rtl/ (each prints PASS or FAIL lines)
#   make rtl-smoke    the ngspice co-simulation smoke deck: build/rtl/cosim_smoke.txt (wrdata)
#   make rtl-lint     Verilator's lint of the logic (every warning an error)
#   make logic-bench  the closed-loop logic bench (benches/logic.py), as the sign-off runs it
# Also usable alone: make -f mk/rtl.mk rtl

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice
VERILATOR ?= verilator

RTL_DIR       := rtl
RTL_BUILD     := build/rtl
RTL_FLAGS     := -g2012 -Wall
RTL_CTRL_SRC  := $(addprefix $(RTL_DIR)/,accum.sv spread.sv freq_count.sv band_search.sv duty_trim.sv lockdet.sv regs.sv seq.sv mdll_ctrl.sv)
RTL_COSIM_SRC := $(RTL_CTRL_SRC) $(RTL_DIR)/mdll_cosim.sv
RTL_DUTY_SRC  := $(addprefix $(RTL_DIR)/,duty_trim.sv spread.sv duty_cosim.sv)
RTL_BENCHES   := tb_accum tb_spread tb_spread_steps tb_freq_count tb_mdll_ctrl tb_models

.PHONY: rtl rtl-bench rtl-smoke rtl-lint logic-bench logic-check

rtl: $(RTL_BUILD)/mdll_cosim.vvp $(RTL_BUILD)/duty_cosim.vvp

$(RTL_BUILD)/mdll_cosim.vvp: $(RTL_COSIM_SRC) mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s mdll_cosim -o $@ $(RTL_COSIM_SRC)

$(RTL_BUILD)/duty_cosim.vvp: $(RTL_DUTY_SRC) mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s duty_cosim -o $@ $(RTL_DUTY_SRC)

# Each bench with the sources it needs.
$(RTL_BUILD)/tb_accum.vvp: $(RTL_DIR)/accum.sv tests/rtl/tb_accum.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_accum -o $@ $(RTL_DIR)/accum.sv tests/rtl/tb_accum.sv

$(RTL_BUILD)/tb_spread.vvp: $(RTL_DIR)/spread.sv tests/rtl/tb_spread.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_spread -o $@ $(RTL_DIR)/spread.sv tests/rtl/tb_spread.sv

$(RTL_BUILD)/tb_spread_steps.vvp: $(RTL_DIR)/accum.sv $(RTL_DIR)/spread.sv tests/rtl/tb_spread_steps.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_spread_steps -o $@ $(RTL_DIR)/accum.sv $(RTL_DIR)/spread.sv tests/rtl/tb_spread_steps.sv

$(RTL_BUILD)/tb_freq_count.vvp: $(RTL_DIR)/freq_count.sv model/div_model.sv tests/rtl/tb_freq_count.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_freq_count -o $@ $(RTL_DIR)/freq_count.sv model/div_model.sv tests/rtl/tb_freq_count.sv

$(RTL_BUILD)/tb_models.vvp: $(wildcard model/*.sv) tests/rtl/tb_models.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_models -o $@ $(wildcard model/*.sv) tests/rtl/tb_models.sv

$(RTL_BUILD)/tb_mdll_ctrl.vvp: $(RTL_COSIM_SRC) model/div_model.sv tests/rtl/tb_mdll_ctrl.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_mdll_ctrl -o $@ $(RTL_COSIM_SRC) model/div_model.sv tests/rtl/tb_mdll_ctrl.sv

# One vvp at a time; a bench fails by $fatal (non-zero exit).
rtl-bench: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@set -e; for b in $(RTL_BENCHES); do $(VVP) -n $(RTL_BUILD)/$$b.vvp; done

rtl-smoke: $(RTL_BUILD)/mdll_cosim.vvp tests/rtl/cosim_smoke.sp
	@rm -f $(RTL_BUILD)/cosim_smoke.txt
	$(NGSPICE) -b tests/rtl/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1 || \
	  { cat $(RTL_BUILD)/cosim_smoke.log; exit 1; }
	@test -s $(RTL_BUILD)/cosim_smoke.txt && echo "rtl-smoke: $(RTL_BUILD)/cosim_smoke.txt"

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module mdll_cosim $(RTL_COSIM_SRC)

logic-bench:
	python3 benches/logic.py

# the logic bench as a test: fails unless it prints failures = 0 (the planted logic fault's check)
logic-check:
	@mkdir -p $(RTL_BUILD)
	@python3 benches/logic.py > $(RTL_BUILD)/logic_check.log 2>&1; status=$$?; cat $(RTL_BUILD)/logic_check.log; \
	  test $$status -eq 0 && grep -qx 'failures = 0' $(RTL_BUILD)/logic_check.log
