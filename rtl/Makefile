IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTEST   ?= python3 -m pytest
BUILD    ?= ../build/rtl

SOURCES    = integral_path.sv
CONTROLLER = controller.sv controller_registers.sv feedback_counter.sv code_search.sv lock_detector.sv \
             $(SOURCES)
COSIM      = integral_cosim.sv controller_cosim.sv $(CONTROLLER)
MONITOR    = balance_monitor.sv
HOLD       = lock_hold_cosim.sv controller_cosim.sv $(CONTROLLER)

.PHONY: test reset synth cosim clean

test: $(BUILD)/integral_path_tb.vvp $(BUILD)/controller_tb.vvp $(BUILD)/controller_cosim_tb.vvp \
      $(BUILD)/balance_monitor_tb.vvp $(BUILD)/lock_hold_cosim_tb.vvp
	$(VVP) -n $(BUILD)/integral_path_tb.vvp
	$(VVP) -n $(BUILD)/controller_tb.vvp
	$(VVP) -n $(BUILD)/controller_cosim_tb.vvp
	$(VVP) -n $(BUILD)/balance_monitor_tb.vvp
	$(VVP) -n $(BUILD)/lock_hold_cosim_tb.vvp

reset: $(BUILD)/reset_tb.vvp
	@$(VVP) -n $<

# Generic synthesis: fails on a latch or a design check.
synth:
	$(YOSYS) -q -p "read_slang $(CONTROLLER) --top controller; synth -top controller; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH*; tee -o /dev/stdout stat"

# The d_cosim deck builds its own image with the case's parameters.
cosim:
	cd .. && $(PYTEST) -q tests/test_cosim.py

$(BUILD)/integral_path_tb.vvp: tb/integral_path_tb.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/controller_tb.vvp: tb/controller_tb.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/controller_cosim_tb.vvp: tb/controller_cosim_tb.sv controller_cosim.sv $(CONTROLLER) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/balance_monitor_tb.vvp: tb/balance_monitor_tb.sv $(MONITOR) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/lock_hold_cosim_tb.vvp: tb/lock_hold_cosim_tb.sv $(HOLD) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD)/reset_tb.vvp: tb/reset_tb.sv $(CONTROLLER) | $(BUILD)
	@$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
