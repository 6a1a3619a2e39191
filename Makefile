IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup converter test clean mismatch-fit short-fault neighbours crossings snapshot logic-flow \
	model-records offset-split

all: build/rotsar_sar.vvp build/gds/rotsar_comparator.gds build/schematic/rotsar_comparator.spice

# THE DRAWN COMPARATOR
# KLayout runs the layout script with the kit's technology, whose PCells draw the devices.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
build/gds/rotsar_comparator.gds: layout/rotsar_comparator.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<

# The committed picture of the layout, layout/rotsar_comparator.png.
snapshot: build/gds/rotsar_comparator.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/snapshot.py

# The comparator's schematic with its three blocks, for the benches that run on the schematic.
COMPARATOR_BLOCKS := cells/rotsar_preamp.spice cells/rotsar_trimdac.spice cells/rotsar_latch.spice \
	cells/rotsar_comparator.spice
build/schematic/rotsar_comparator.spice: $(COMPARATOR_BLOCKS)
	mkdir -p build/schematic
	cat $^ > $@

build/rotsar_sar.vvp: rtl/rotsar_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<

# PYTHON PACKAGES
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# WHOLE CONVERTER AT TYPICAL
converter: setup all
	signoff sim signoff/rotsar.toml conversion --corner tt

# TESTS AND SIGN-OFF
# signoff exits non-zero on SIGNOFF FAIL or ERROR, which stops the loop.
test: setup all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MISMATCH COEFFICIENTS AND OFFSET PREDICTION
# Outside test: the figures go to doc/mismatch.rst.
mismatch-fit: setup
	$(PYTHON) benches/mismatch_fit_deck.py
	$(PYTHON) -m rotsar.mismatch_fit --out build/mismatch_fit
	$(PYTHON) -m rotsar.offset_prediction --out build/mismatch_fit

# OFFSET SPLIT
# Outside test: the threshold at tt with mismatch in the latch only and outside it only, on the schematic
# cells, for doc/mismatch.rst.
offset-split: setup
	$(PYTHON) -m rotsar.offset_split --corner tt --samples 30 --jobs 4 --out build/offset_split

# CALIBRATION WITH A SHORT THAT NEVER CLOSES
# Outside test: a copy of the project with tests/faults/short_never_closes.patch must miss
# offset_after_calibration in two mismatch samples at tt, one for each sign of the held input.
short-fault: all
	rm -rf build/short_fault && mkdir -p build/short_fault
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/short_fault
	cd build/short_fault && patch -p1 < tests/faults/short_never_closes.patch && $(MAKE) all
	cd build/short_fault && signoff sim signoff/rotsar.toml calibration --corner tt --samples 2 -j 2 \
		--out build/signoff | tee ../short_fault.log
	grep -q "row offset_after_calibration, missed" build/short_fault.log

# TRIM STEPS AROUND THE FOUND CODE
# Outside test: thresholds of the found code, both neighbours and the first cut's ideal drive over the
# 30 samples at tt, for doc/design_notes.rst.
neighbours: all
	signoff sim signoff/records/neighbours.toml neighbours --corner tt -j 4 --out build/neighbours \
		| tee build/neighbours.log

# CROSSINGS
# Outside test: each block's shortest bench at the crossings of the supply, temperature and process
# ranges that CI does not run. With the CI corners, comparator_noise gives the gain against common mode
# at all five process corners.
CROSSINGS := ss_hot,ff_low_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs,ss_high_hot,ff_high_cold
crossings: all
	signoff sim signoff/records/crossings.toml sample_hold latch_hold comparator_noise decision \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings | tee build/crossings.log

# ENGINE THROUGH THE STOCK FLOW
# Outside test, where signoff runs it as the bench logic_flow.
logic-flow:
	flow/run.sh build/logic_flow

# MODEL RECORDS
# Outside test: the model's long spectrum and code-density linearity at each corner, with the parameters
# that the model bench takes from the block runs of that corner. Results go to doc/model_records.rst.
MODEL_CORNERS := tt ss_cold ff_hot
model-records: all
	rm -rf build/model
	signoff sim signoff/rotsar.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model | tee build/model.log
	for corner in $(MODEL_CORNERS); do \
		$(PYTHON) -m rotsar.model_records build/model/spec/model/$$corner --plot build/model/$$corner \
			--title "model, $$corner" > build/model/$$corner.records || exit 1; \
		cat build/model/$$corner.records; \
	done

clean:
	rm -rf build
