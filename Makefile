# PukLogDetect

SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TIME ?= /usr/bin/time
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout_png detect test unit signoff pending sweep crossings plots top clean

all: rtl

# Build the calibration controller for ngspice's d_cosim
rtl: build/pld_sar.vvp

build/pld_sar.vvp: rtl/pld_sar.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/pld_sar_tb.vvp: rtl/pld_sar_tb.sv rtl/pld_sar.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/pld_sar_tb.sv rtl/pld_sar.sv

# Draw the limiting chain, mark its resistors, extract one device per drawn unit and print
# the wiring capacitance of each side of every pair
layout: build/layout/pld_chain.spice

build/layout/pld_chain.spice: layout/pld_chain.tcl layout/draw.tcl layout/pld_lim.tcl layout/pld_lim_in.tcl layout/pld_dac.tcl layout/extblock.py layout/extract.tcl scripts/merge_extracted.tcl scripts/pair_capacitance.tcl cells/pld_chain.spice cells/pld_lim_in.spice cells/pld_lim.spice cells/pld_dac.spice
	rm -rf build/layout
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pld_chain.tcl </dev/null >build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	grep "^pld_chain:" build/layout.log
	$(KLAYOUT) -b -r layout/extblock.py -rd gds=build/layout/pld_chain.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/extract.log 2>&1 || (cat build/layout/extract.log; exit 1)
	tclsh scripts/merge_extracted.tcl build/layout/pld_chain.hier.spice cells/pld_chain.spice $@ pld_chain
	tclsh scripts/pair_capacitance.tcl $@ || (rm -f $@; exit 1)

# Redraw the committed picture of the layout
layout_png: build/layout/pld_chain.spice layout/pld_chain_png.py
	$(KLAYOUT) -zz -r layout/pld_chain_png.py -rd gds=build/layout/pld_chain.gds -rd png=doc/pld_chain_layout.png

# Run the whole detector at typical
detect: rtl layout
	$(SIGNOFF) sim signoff/puklogdetect.toml detect --corner tt

# Run unit tests, every sign-off configuration, then list what is open
# The pending list is printed even when a configuration fails.
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit: build/pld_sar_tb.vvp
	tclsh tests/all.tcl
	$(VVP) -n build/pld_sar_tb.vvp

# Each configuration prints its wall time and the CPU time of all its simulations.
signoff: rtl layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		status=0; \
		$(TIME) -f "%e %U %S" -o build/$$name.time $(SIGNOFF) run $$config || status=$$?; \
		tail -n 1 build/$$name.time | awk -v name=$$name '{ \
			printf "== %s took %.1f minutes, %.1f core-minutes\n", name, $$1 / 60, ($$2 + $$3) / 60 }'; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# Sweep the detector from -65 to +5 dBm at each corner and fit its log law (outside CI)
# make sweep SWEEP_CORNERS=tt SWEEP_FLAGS=--schematic runs one corner on the schematic chain.
SWEEP_CORNERS ?= tt ss_hot ss_cold ff_cold
SWEEP_CORES ?= 8
SWEEP_FLAGS ?=
sweep: rtl layout
	tclsh scripts/sweep.tcl --signoff "$(SIGNOFF)" --corners "$(SWEEP_CORNERS)" --cores $(SWEEP_CORES) --out build/sweep $(SWEEP_FLAGS)

# Run each block's shortest bench at the crossings of the ranges (outside CI)
CROSSING_BENCHES := input_net chain_ac headroom stab noise rect dac cmp sar_loop
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ff_wcs,ss_bcs
crossings: rtl layout
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings

# Calibrate pld_top, with the routed controller in kit standard cells, at typical (outside CI)
# The carrier and release settings are named so that the rows with settings of their own share this one run.
top: layout
	$(SIGNOFF) sim signoff/puklogdetect.toml cal --corner tt --samples 0 -j 1 \
		--at controller=cells --at carrier_dbm=-200 --at t_release=1.1u --out build/top

# Redraw the datasheet plots from the last make test and make sweep (outside CI)
# The model curves come from the sign-off run's model bench at each corner, the
# calibration waveform from its first mismatch sample at tt.
PLOT_RUN ?= build/signoff/puklogdetect/spec
plots:
	$(SIGNOFF) sim signoff/puklogdetect.toml dac --corner tt --out build/plots/dac
	tclsh scripts/plots.tcl $(PLOT_RUN)/.. build/sweep $(PLOT_RUN)/cal/tt_sample_1 build/plots/dac/spec/dac/tt doc build/plots/work

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
