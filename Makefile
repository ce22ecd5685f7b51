SIGNOFF ?= signoff
CONFIG  := signoff/wakto.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: lock test packages unit rtl-test signoff bench sweeps plots clean

# MAIN JOB: THE LOOP BENCH AT THE TYPICAL CORNER
lock: packages
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# TESTS: UNIT TESTS AND THE RTL TESTBENCH BESIDE SIGN-OFF WHOLE
# The unit tests hold one core for about three minutes of sign-off's run; make fails at the end if
# any of the three fails.
test: packages
	$(MAKE) -j3 unit rtl-test signoff

# The benches import numpy and matplotlib, and the unit tests need pytest.
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl test

# Sign-off starts every command bench at once (47 runs with the mismatch samples, beside the decks),
# and their simulations share one slot a core of the machine's pool, the logic bench's short run and
# then the loop benches' first (benches/wakto/cpu.py); the unit tests take slots of a pool of their
# own. Sign-off's -j must hold every run: a loop bench left behind the spur bench's samples would
# start its chains late.
signoff:
	$(SIGNOFF) run -j 96 $(CONFIG)

# ONE BENCH AT ONE CORNER: make bench B=divider CORNER=slow
bench:
	@test -n "$(B)" || { echo "give the bench as B=NAME (see the [[bench]] entries of $(CONFIG))"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

# SWEEPS TOO LONG FOR CI, RECORDED IN doc/sweeps.md
# Ten mismatch samples of the spe bench at slow, about 80 CPU-minutes.
sweeps: packages
	$(SIGNOFF) sim benches/sweeps.toml spe --corner slow --samples 10 --out build/sweeps

# PLOTS FROM THE LAST SIM RUNS INTO doc/plots
plots:
	$(PYTHON) scripts/collect_plots.py

clean:
	rm -rf build
