SIGNOFF ?= signoff
CONFIG  := signoff/wakto.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: lock test unit rtl-test signoff bench tank divider phases bbflop bias spe loop plots clean

# MAIN JOB: THE LOOP BENCH AT THE TYPICAL CORNER
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# TESTS: UNIT TESTS, THE RTL TESTBENCH, THEN SIGN-OFF WHOLE
test: unit rtl-test signoff

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl test

signoff:
	$(SIGNOFF) run $(CONFIG)

# ONE BENCH AT ONE CORNER: make bench B=divider CORNER=slow
bench:
	@test -n "$(B)" || { echo "give the bench as B=NAME (tank divider phases bbflop bias spe loop)"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

tank divider phases bbflop bias spe loop:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# PLOTS FROM THE LAST SIM RUNS INTO docs/plots
plots:
	$(PYTHON) scripts/collect_plots.py

clean:
	rm -rf build
