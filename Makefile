SIGNOFF ?= signoff
CONFIG  := signoff/wakto.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: lock test packages unit rtl-test signoff bench plots clean

# MAIN JOB: THE LOOP BENCH AT THE TYPICAL CORNER
lock: packages
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# TESTS: UNIT TESTS, THE RTL TESTBENCH, THEN SIGN-OFF WHOLE
test: packages unit rtl-test signoff

# The benches import numpy and matplotlib, and the unit tests need pytest.
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl test

# Twelve runs at once on eight cores. Sign-off starts runs in the order of the rows (tank, spe,
# model, loop, then the deck benches); 22 at once, which starts the loop bench at once, loaded the
# machine with some 37 simulations and made the whole run longer (doc/notes/ci-time.md).
signoff:
	$(SIGNOFF) run -j 12 $(CONFIG)

# ONE BENCH AT ONE CORNER: make bench B=divider CORNER=slow
bench:
	@test -n "$(B)" || { echo "give the bench as B=NAME (see the [[bench]] entries of $(CONFIG))"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

# PLOTS FROM THE LAST SIM RUNS INTO doc/plots
plots:
	$(PYTHON) scripts/collect_plots.py

clean:
	rm -rf build
