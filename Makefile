CONFIG := signoff/nilquadclock.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= lock
LOCK_RUN := build/signoff/nilquadclock.sim.lock/spec/lock/tt

.PHONY: setup lock sim test clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical lock on transistors, with its plot
lock: setup
	signoff sim $(CONFIG) lock --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN) doc/plots/lock_tt.png "Lock at tt, whole loop on transistors (schematic, lock bench)"

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement tests, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
