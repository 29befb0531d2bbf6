# PukLogDetect

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl detect test unit signoff pending clean

all: rtl

# Build the calibration controller for ngspice's d_cosim
rtl: build/pld_sar.vvp

build/pld_sar.vvp: rtl/pld_sar.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/pld_sar_tb.vvp: rtl/pld_sar_tb.sv rtl/pld_sar.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/pld_sar_tb.sv rtl/pld_sar.sv

# Run the whole detector at typical
detect: rtl
	$(SIGNOFF) sim signoff/puklogdetect.toml detect --corner tt

# Run unit tests, every sign-off configuration, then list what is open
# The pending list is printed even when a configuration fails.
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit: build/pld_sar_tb.vvp
	tclsh tests/all.tcl
	$(VVP) -n build/pld_sar_tb.vvp

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
