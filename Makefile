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

# Sign-off starts runs in the order of the rows: tank (3 corners), spe (3 corners and 10 mismatch
# samples), model (3) and loop (3) come first. Twenty-two at once start the loop bench, the longest
# chain, at once beside them; the short deck benches take the places the spe runs leave.
signoff:
	$(SIGNOFF) run -j 22 $(CONFIG)

# ONE BENCH AT ONE CORNER: make bench B=divider CORNER=slow
bench:
	@test -n "$(B)" || { echo "give the bench as B=NAME (see the [[bench]] entries of $(CONFIG))"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

# PLOTS FROM THE LAST SIM RUNS INTO doc/plots
plots:
	$(PYTHON) scripts/collect_plots.py

clean:
	rm -rf build
