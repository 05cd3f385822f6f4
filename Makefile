CONFIG := signoff/nilquadclock.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
BENCH ?= lock
LOCK_RUN := build/signoff/nilquadclock.sim.lock/spec/lock/tt

LAYOUT_CONFIG := signoff/nqc_divider_pair.toml

.PHONY: setup lock noise-plot acquire flow divider-fit sim layout layout-plot layout-checks layout-caps antenna varactor-taps varactor-alone test clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical lock on transistors, with its plot
lock: setup
	signoff sim $(CONFIG) lock --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN) doc/plots/lock_tt.png "Lock at tt, whole loop on transistors (schematic, lock bench)"

# model bench at tt with the noise budget, and its phase noise plot
NOISE_RUN := build/runs/noise2_model_tt
noise-plot: setup layout
	signoff sim $(CONFIG) model --corner tt --out $(NOISE_RUN)
	$(PYTHON) scripts/plot_phase_noise.py $(NOISE_RUN)/spec/model/tt doc/plots/phase_noise_tt.png "Phase noise at the 2 GHz output, estimate (model bench at tt, $(NOISE_RUN))"

# hold and fb_rst released from clk through the retimer, whole top on transistors, outside ci
acquire: layout
	signoff sim $(CONFIG) acquire --corner $(CORNER) --out build/runs/acquire_$(CORNER)

# divider fit at tt on the extracted pair, with its plot
DIVIDER_FIT_RUN := build/runs/divider_fit_tt
divider-fit: layout
	signoff sim $(CONFIG) divider_fit --corner tt --out $(DIVIDER_FIT_RUN)
	$(PYTHON) scripts/plot_divider_fit.py $(DIVIDER_FIT_RUN)/spec/divider_fit/tt doc/plots/divider_fit.png "Divider fit at tt, extracted pair (divider_fit bench, $(DIVIDER_FIT_RUN))"

# control logic through the stock OpenROAD flow, work in build/flow
flow:
	flow/run.sh

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# divider pair gds from the kit's device generators; magic exits 0 on a script error, so the gds decides
layout:
	rm -f build/gds/nqc_divider_pair.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/nqc_divider_pair.tcl < /dev/null
	test -s build/gds/nqc_divider_pair.gds

# the committed picture of the pair, from klayout's python module
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/nqc_divider_pair.gds doc/plots/nqc_divider_pair_layout.png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-checks: layout-caps antenna varactor-taps varactor-alone

# wiring capacitance of the balanced nets in signoff's extraction, p and n within 2 fF
layout-caps: layout
	signoff extract $(LAYOUT_CONFIG) nqc_divider_pair
	$(PYTHON) scripts/layout_caps.py build/extracted/nqc_divider_pair.spice

# magic's antenna check on the drawn pair, which signoff does not run
antenna: layout
	$(MAGIC) layout/antenna.tcl < /dev/null > build/antenna.log 2>&1
	$(PYTHON) scripts/antenna_check.py build/antenna.log

# stands in for magic's licon.16, which flags every varactor: each varactor's well taps carry licon
varactor-taps: layout
	$(PYTHON_EXE) scripts/varactor_taps.py build/gds/nqc_divider_pair.gds 24

# the kit's varactor alone in an empty cell, on which magic reports licon.16 as on the pair
varactor-alone:
	@mkdir -p build
	$(MAGIC) layout/varactor_alone.tcl < /dev/null > build/varactor_alone.log 2>&1
	grep "^drc: " build/varactor_alone.log
	grep -q "^drc: All taps must be contacted (licon.16)" build/varactor_alone.log

# measurement tests, then the drawn pair and the whole sign-off side by side; the pair's log
# follows the models run, and either failing fails the target
test: setup layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) layout-checks
	signoff run $(LAYOUT_CONFIG) > build/signoff_pair.log 2>&1 & pair_job=$$!; \
	signoff run $(CONFIG); models=$$?; wait $$pair_job; pair=$$?; \
	cat build/signoff_pair.log; test $$models -eq 0 && test $$pair -eq 0

clean:
	rm -rf build

# block benches at the crossings of the supply, temperature and passive ranges, outside ci
# the bias runs go first, since each crossing's ibias in CROSSINGS is the current nqc_bias gives there
CROSSINGS := crossings/nilquadclock_crossings.toml
CROSSING_CORNERS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := pfd window buffer detector tspc vco divider charge_pump
CROSSING_BIAS := $(foreach corner,$(CROSSING_CORNERS),crossing.bias.$(corner))
CROSSING_BLOCKS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),crossing.$(bench).$(corner)))
CROSSING_LOOP := crossing.loop.ss_cold crossing.loop.ff_hot
# the spur where the pump's mismatch is largest
CROSSING_PUMP := crossing.pump.ss_rc_low

.PHONY: crossings $(CROSSING_BIAS) $(CROSSING_BLOCKS) $(CROSSING_LOOP) $(CROSSING_PUMP)

# a run that fails or misses a row does not stop the others, and the target then fails
crossings:
	$(MAKE) -k $(CROSSING_BIAS); bias=$$?; $(MAKE) -k $(CROSSING_BLOCKS) $(CROSSING_LOOP) $(CROSSING_PUMP) && exit $$bias

# cpu time per run in build/crossings/NAME.cpu (user and system seconds, signoff included)
$(CROSSING_BIAS) $(CROSSING_BLOCKS) $(CROSSING_LOOP) $(CROSSING_PUMP): crossing.%:
	@mkdir -p build/crossings
	/usr/bin/time -f "%U %S" -o build/crossings/$*.cpu signoff sim $(CROSSINGS) $(basename $*) \
	  --corner $(subst .,,$(suffix $*)) --out build/crossings/$* > build/crossings/$*.log 2>&1 \
	  || { cat build/crossings/$*.log; exit 1; }
	@cat build/crossings/$*.log build/crossings/$*.cpu

# quadrature detector over fixed mismatch samples, outside ci, 10 at tt and 5 each at ss and ff with
# two ngspice processes at a time. A corner fails on any sample over its row's limit or without a
# figure, and the other corners still run before the target fails.
DETECTOR_MISMATCH := mismatch/nilquadclock_detector.toml
DETECTOR_SAMPLES_tt := 10
DETECTOR_SAMPLES_ss := 5
DETECTOR_SAMPLES_ff := 5
DETECTOR_CORNERS := $(addprefix detector-mismatch.,tt ss ff)

.PHONY: detector-mismatch $(DETECTOR_CORNERS)

detector-mismatch:
	$(MAKE) -k -j1 $(DETECTOR_CORNERS)

# cpu time per corner in build/detector_mismatch/CORNER.cpu (user and system seconds, signoff included)
$(DETECTOR_CORNERS): detector-mismatch.%:
	@mkdir -p build/detector_mismatch
	/usr/bin/time -f "%U %S" -o build/detector_mismatch/$*.cpu signoff sim $(DETECTOR_MISMATCH) detector \
	  --corner $* --samples $(DETECTOR_SAMPLES_$*) -j 2 --out build/detector_mismatch/$* \
	  > build/detector_mismatch/$*.log 2>&1 || { cat build/detector_mismatch/$*.log; exit 1; }
	@cat build/detector_mismatch/$*.log build/detector_mismatch/$*.cpu
