SIGNOFF ?= signoff
CONFIG  := signoff/wakto.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: lock test packages unit rtl-test signoff bench sweeps divider-sweep plots clean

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

# The divider over the oscillator's range at five junction temperatures and both supply ends,
# driven at the tank's least swing at slow (0.8 V peak differential). The slow process at 1.14 V,
# where the swallow control's path is longest, takes 50 MHz steps from 3.6 to 4.5 GHz; the slow
# process at 1.26 V, the fast one at both ends and tt at 1.2 V take five frequencies. 195 decks,
# about 5 CPU-hours; every part runs, and the target fails at the end if any row missed; each
# run's table is in build/divider-sweep/*/spec/table.md.
SWEEP_TEMPS  := -40,0,40,80,125
SWEEP_FINE   := 3.6e9,3.65e9,3.7e9,3.75e9,3.8e9,3.85e9,3.9e9,3.95e9,4.0e9,4.05e9,4.1e9,4.15e9,4.2e9,4.25e9,4.3e9,4.35e9,4.4e9,4.45e9,4.5e9
SWEEP_COARSE := 3.6e9,3.875e9,4.0e9,4.25e9,4.5e9
JOBS ?= 7
divider-sweep: packages
	status=0; \
	$(SIGNOFF) sim $(CONFIG) divider -j $(JOBS) --corner slow --at vdd=1.14 --at temp=$(SWEEP_TEMPS) --at amp=0.4 --at fin=$(SWEEP_FINE) --out build/divider-sweep/slow-1.14 || status=1; \
	$(SIGNOFF) sim $(CONFIG) divider -j $(JOBS) --corner slow --at vdd=1.26 --at temp=$(SWEEP_TEMPS) --at amp=0.4 --at fin=$(SWEEP_COARSE) --out build/divider-sweep/slow-1.26 || status=1; \
	$(SIGNOFF) sim $(CONFIG) divider -j $(JOBS) --corner fast --at vdd=1.14,1.26 --at temp=$(SWEEP_TEMPS) --at amp=0.4 --at fin=$(SWEEP_COARSE) --out build/divider-sweep/fast || status=1; \
	$(SIGNOFF) sim $(CONFIG) divider -j $(JOBS) --corner tt --at temp=$(SWEEP_TEMPS) --at amp=0.4 --at fin=$(SWEEP_COARSE) --out build/divider-sweep/tt || status=1; \
	exit $$status

# PLOTS FROM THE LAST SIM RUNS INTO doc/plots
plots:
	$(PYTHON) scripts/collect_plots.py

clean:
	rm -rf build
