IVERILOG ?= iverilog
VVP      ?= vvp
PYTEST   ?= python3 -m pytest
BUILD    ?= ../build/rtl

SOURCES  = integral_path.sv
COSIM    = integral_cosim.sv $(SOURCES)

.PHONY: test cosim clean

test: $(BUILD)/integral_path_tb.vvp
	$(VVP) -n $<

# The d_cosim deck builds its own image with the case's parameters.
cosim:
	cd .. && $(PYTEST) -q tests/test_cosim.py

$(BUILD)/integral_path_tb.vvp: tb/integral_path_tb.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
