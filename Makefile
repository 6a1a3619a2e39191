IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup converter test clean

all: build/rotsar_sar.vvp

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

clean:
	rm -rf build
