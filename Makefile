# pocalis build and test entry points

SIGNOFF ?= signoff
CONFIG := signoff/pocalis.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac_a ac_b tran_a tran_b power
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
UNIT_TESTS := tests/meas.test tests/model.test tests/thd_level.test

.PHONY: all typical test unit signoff layout extracted layout-png clean

all: typical

# the channel at typical in both ranges, schematic
typical:
	@for bench in $(TYPICAL); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 | grep -E "^$$bench tt:" || exit 1; \
	done

unit:
	@for suite in $(UNIT_TESTS); do tclsh $$suite || exit 1; done

# the drawn conveyor, redrawn from cells/ccii.spice on every call
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ccii.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/ccii.gds || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^ccii:" build/layout/magic.log

# the netlist that the rows simulate: Magic's extraction of the drawn conveyor with its well
# junctions and the resistors' temperature factor added by layout/wells.tcl
extracted: layout
	$(SIGNOFF) extract signoff/ccii.toml ccii -D own_extraction=
	mkdir -p build/extracted_own
	tclsh layout/wells.tcl build/layout/ccii_wells.txt build/extracted/ccii.spice build/extracted_own/ccii.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ccii.gds doc/ccii_layout.png

signoff: extracted cosim
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# unit tests, a whole sign-off run of every configuration and the pending list, then one summary line
test: extracted cosim
	@passed=0; failed=0; \
	for suite in $(UNIT_TESTS); do \
		unit_log=$$(mktemp); \
		tclsh $$suite 2>&1 | tee $$unit_log; \
		unit_passed=$$(sed -n 's/.*Total[[:space:]]*[0-9]*[[:space:]]*Passed[[:space:]]*\([0-9]*\).*/\1/p' $$unit_log | tail -1); \
		unit_failed=$$(sed -n 's/.*Failed[[:space:]]*\([0-9]*\).*/\1/p' $$unit_log | tail -1); \
		rm -f $$unit_log; \
		if [ -z "$$unit_passed" ] || [ -z "$$unit_failed" ]; then echo "$$suite printed no summary"; failed=$$((failed+1)); \
		else passed=$$((passed+unit_passed)); failed=$$((failed+unit_failed)); fi; \
	done; \
	for config in $(CONFIGS); do \
		if $(SIGNOFF) run $$config; then passed=$$((passed+1)); else failed=$$((failed+1)); fi; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf build spec

.PHONY: f0-attempts crossings channel-5k

# the three recorded f0 attempts of doc/notes/rnet.rst on patched copies, written to
# variants/f0_attempt_a.txt to _c.txt, which the f0 rows at fast name; about 12 minutes
f0-attempts: extracted
	tclsh variants/f0_attempts.tcl

# ac_a and tran_a at tt, slow and fast on a copy with half the capacitor units (15.9 pF, the
# bank's 5 kHz channel), about 6 minutes
channel-5k: extracted
	tclsh variants/channel_5k.tcl

# ac_a and ac_b with 40 mismatch samples at the crossed corners, about 3 minutes
crossings: extracted
	$(SIGNOFF) sim crossings/crossings.toml ac_a ac_b --corner slow_rc_low,fast_hot_supply_low,fast_cold_rc_low --samples 40 -j 3 --out build/crossings

.PHONY: cosim

# the range logic that benches/range_step.sp runs in Icarus through d_cosim
cosim:
	mkdir -p build/logic
	iverilog -g2012 -s range_ctl_cosim -o build/logic/range_ctl_cosim.vvp rtl/range_ctl.sv benches/range_ctl_cosim.sv

.PHONY: plots

# the datasheet plots in doc/, from fresh runs under build/plots on build/extracted_own
plots: cosim
	sh doc/plots/plots.sh

.PHONY: thd-level

# THD of the channel on transistors at f0 against input level (100 to 300 nA pp), both ranges,
# tt, slow and fast, with the input range at 5% THD; about 40 minutes at two runs at a time
THD_JOBS ?= 2
thd-level: extracted
	tclsh tcl/thd_level.tcl $(THD_JOBS)

.PHONY: model-spectrum

# output spectrum of the model on 25 periods of the multi-tone input, periods 9 to 24 analysed,
# at the 100 Hz grid to 10 kHz; results in build/model_spectrum/spectrum_a.dat and spectrum_b.dat.
# The model bench runs afresh at tt every time, so that no parameter file of an older conveyor
# or model is used.
MODEL_PARAMETERS := build/model_tt/spec/model/tt/pocalis_bpf.par
model-spectrum: extracted
	rm -rf build/model_tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt
	test -s $(MODEL_PARAMETERS)
	tclsh model/records.tcl spectrum $(MODEL_PARAMETERS) build/model_spectrum
