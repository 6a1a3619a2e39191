IVERILOG ?= iverilog

.PHONY: all clean

all: build/rotsar_sar.vvp

build/rotsar_sar.vvp: rtl/rotsar_sar.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $<

clean:
	rm -f build/rotsar_sar.vvp
