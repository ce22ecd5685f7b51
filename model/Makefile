PYTHON ?= python3
BUILD  ?= ../build/model
PARAMS ?= typical.params
TEMP   ?= 27

.PHONY: logic bench clean

# LOGIC BENCH: THE CONTROLLER AROUND THE MODEL, TYPICAL PARAMETERS
logic: | $(BUILD)/logic
	cd .. && PYTHONPATH=benches $(PYTHON) -m wakto.logicbench --folder build/model/logic

# MODEL BENCH FROM A PARAMETER FILE, WITHOUT THE BLOCK MEASUREMENTS
bench: | $(BUILD)/bench
	cd .. && PYTHONPATH=benches $(PYTHON) -m wakto.modelbench --params model/$(PARAMS) --temp $(TEMP) --folder build/model/bench

$(BUILD)/logic $(BUILD)/bench:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
