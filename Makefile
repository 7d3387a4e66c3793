# invaric: make sim (the whole circuit at one corner and sensor), make test (what CI runs).
# Other targets: cal, ramp1ms, ktemp, rtl; layout, model and datasheet are not built yet (they fail,
# saying so).
SHELL   := /bin/bash
CORNER  ?= tt
C       ?= 47p
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
VVP     := build/rtl/ivr_cal_cosim.vvp
RTL     := rtl/ivr_cal.sv rtl/ivr_cal_cosim.sv

.PHONY: all rtl sim cal ramp1ms ktemp test tcltest signoff layout model datasheet clean

all: rtl

# the calibration logic, compiled for ngspice's d_cosim (Icarus)
rtl: $(VVP)
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# the main job: the whole circuit calibrates itself with the sensor C on SENS from 0 V, runs one SENS
# period after valid, then measures the transfer at the code it picked (whole bench, scripts/whole.tcl)
sim: rtl
	signoff sim signoff/invaric.toml whole --corner $(CORNER) --at csens=$(C) --out build/sim-$(CORNER)

# the whole bench as CI runs it: power-up with 100 pF on SENS from 0 V (design review S2, B2)
cal: rtl
	signoff sim signoff/invaric.toml whole --corner $(CORNER) --out build/cal-$(CORNER)

# design review R7: the whole circuit with a 1 ms supply ramp, rst_n from a delayed supply-good (tt)
ramp1ms: rtl
	signoff sim signoff/invaric.toml whole --corner tt --at tramp=1m --out build/ramp1ms

# review Q5: K after one calibration from -20 to 85 C, with the resistors' temperature coefficient
ktemp:
	signoff sim signoff/invaric.toml ktemp --corner tt --out build/ktemp

tcltest:
	@mkdir -p build
	tclsh tests/period.test | tee build/tcltest.log

# make test: builds from source, runs the tcltest suite, then signoff run on each configuration,
# and ends on one line 'N passed, N failed' (tcltest cases plus signoff configurations).
test: rtl
	@mkdir -p build
	@pass=0; fail=0; \
	tclsh tests/period.test > build/tcltest.log 2>&1; cat build/tcltest.log; \
	line=$$(grep -E '^period.test:[[:space:]]+Total' build/tcltest.log); \
	if [ -z "$$line" ]; then echo "tcltest: no summary line: counted as one failure"; fail=$$((fail+1)); \
	else p=$$(echo "$$line" | awk '{for(i=1;i<=NF;i++) if($$i=="Passed") print $$(i+1)}'); \
	     f=$$(echo "$$line" | awk '{for(i=1;i<=NF;i++) if($$i=="Failed") print $$(i+1)}'); \
	     pass=$$((pass+p)); fail=$$((fail+f)); fi; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; rc=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$c .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$rc -eq 0 ] && pass=$$((pass+1)) || fail=$$((fail+1));; \
	                   *) fail=$$((fail+1));; esac; \
	done; \
	echo "$$pass passed, $$fail failed"; [ $$fail -eq 0 ]

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
