# invaric: make sim (the whole circuit at one corner and sensor), make test (what CI runs).
# Other targets: cal, ramp1ms, ktemp, rtl, layout (GDS of the drawn core into build/gds), png (the
# layout pictures in docs/), flow and flowpng (the logic through OpenROAD, and its picture), model (the
# model bench at CORNER), params (its parameters for the rtl bench), logic (the rtl bench), datasheet
# (its curves, from the records of the last make test).
SHELL   := /bin/bash
CORNER  ?= tt
C       ?= 47p
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
ALONE   := signoff/ivr_latch.toml
VVP     := build/rtl/ivr_cal_cosim.vvp
# Python with klayout.db ($PYTHON_EXE on this kind of machine)
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN   := ivr_comp ivr_latch ivr_switch ivr_mirror
GDS     := $(DRAWN:%=build/gds/%.gds)
RTL     := rtl/ivr_cal.sv rtl/ivr_cal_cosim.sv

.PHONY: all rtl layout png sim cal ramp1ms ktemp flow flowpng model params logic test tcltest signoff model datasheet clean

all: rtl layout

# the calibration logic, compiled for ngspice's d_cosim (Icarus)
rtl: $(VVP)
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# the drawn core: each cell has its own placement script (layout/CELL.py: written coordinates and paths)
layout: $(GDS)
$(GDS): build/gds/%.gds: layout/%.py layout/lib.py
	$(PYTHON) layout/$*.py build/gds

# the layout pictures for the docs (committed): KLayout renders each GDS
png: layout
	for c in $(DRAWN); do klayout -zz -r layout/png.py -rd gds=build/gds/$$c.gds -rd png=docs/layout-$$c.png; done

# the main job: the whole circuit calibrates itself with the sensor C on SENS from 0 V, runs one SENS
# period after valid, then measures the transfer at the code it picked (whole bench, scripts/whole.tcl);
# scripts/follow.sh prints its progress while it runs (about ten minutes at tt on a free machine)
sim: rtl layout
	scripts/follow.sh build/sim-$(CORNER) whole $(CORNER) \
	  signoff sim signoff/invaric.toml whole --corner $(CORNER) --at csens=$(C) --out build/sim-$(CORNER)

# the whole bench as CI runs it: power-up with 100 pF on SENS from 0 V (budget review B2)
cal: rtl layout
	scripts/follow.sh build/cal-$(CORNER) whole $(CORNER) \
	  signoff sim signoff/invaric.toml whole --corner $(CORNER) --out build/cal-$(CORNER)

# design review R7: the whole circuit with a 1 ms supply ramp, rst_n from a delayed supply-good (tt)
ramp1ms: rtl layout
	scripts/follow.sh build/ramp1ms whole tt \
	  signoff sim signoff/invaric.toml whole --corner tt --at tramp=1m --out build/ramp1ms

# review Q5: K after one calibration from -20 to 85 C, with the resistors' temperature coefficient
ktemp: layout
	signoff sim signoff/invaric.toml ktemp --corner tt --out build/ktemp

# the calibration logic through the kit's stock OpenROAD flow (flow bench, scripts/flow.tcl), and a
# picture of the routed block for the docs (committed), rendered by KLayout from the flow's GDS
FLOWGDS := build/flow/spec/flow/tt/orfs/results/sky130hd/ivr_cal/base/6_final.gds
flow:
	signoff sim signoff/invaric.toml flow --out build/flow
flowpng:
	@test -f $(FLOWGDS) || { echo "flowpng: no $(FLOWGDS): run make flow first"; exit 1; }
	klayout -zz -r layout/png.py -rd gds=$(FLOWGDS) -rd png=docs/flow-ivr_cal.png

# the tcltest suites: the measurement scripts (period.test) and the run slots (slots.test)
TCLTESTS := tests/period.test tests/slots.test
tcltest:
	@mkdir -p build
	for t in $(TCLTESTS); do tclsh $$t || exit 1; done

# make test: builds from source, runs the tcltest suite, then signoff run on each configuration, and
# ends on one line 'N passed, N failed' (tcltest cases plus signoff configurations). One limit on the
# simulations at once covers both launchers (design review W4): the command benches' ngspice runs,
# their fault copies' too, share NCORES run slots (scripts/slot.sh: a kernel lock that the ngspice
# process itself holds), and signoff's own pools are set by -j: invaric.toml's at NCORES, the drawn
# cells' configurations one after another on one core each, beside it, each into its own log, printed
# when all have ended. ALONE runs first, by itself: its fault copies the project, which must not be
# changing meanwhile.
NCORES  := $(shell nproc)
CELLCFG := $(filter-out $(ALONE) signoff/invaric.toml,$(CONFIGS))
test: export INVARIC_SLOTS = $(CURDIR)/build/slots
test: export INVARIC_SLOTS_N = $(NCORES)
test: rtl layout
	@mkdir -p build
	@pass=0; fail=0; \
	for t in $(TCLTESTS); do \
	  n=$$(basename $$t); tclsh $$t > build/tcltest-$$n.log 2>&1; cat build/tcltest-$$n.log; \
	  line=$$(grep -E "^$$n:[[:space:]]+Total" build/tcltest-$$n.log); \
	  if [ -z "$$line" ]; then echo "tcltest $$n: no summary line: counted as one failure"; fail=$$((fail+1)); \
	  else p=$$(echo "$$line" | awk '{for(i=1;i<=NF;i++) if($$i=="Passed") print $$(i+1)}'); \
	       f=$$(echo "$$line" | awk '{for(i=1;i<=NF;i++) if($$i=="Failed") print $$(i+1)}'); \
	       pass=$$((pass+p)); fail=$$((fail+f)); fi; \
	done; \
	for c in $(ALONE); do \
	  n=$$(basename $$c .toml); signoff run -j $(NCORES) $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; \
	done; \
	( signoff run -j $(NCORES) signoff/invaric.toml > build/signoff-invaric.log 2>&1; echo $$? > build/signoff-invaric.rc ) & \
	( for c in $(CELLCFG); do \
	    n=$$(basename $$c .toml); signoff run -j 1 $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; \
	  done ) & \
	wait; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	  rc=$$(cat build/signoff-$$n.rc 2>/dev/null || echo 1); last=$$(tail -n 1 build/signoff-$$n.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$$rc" = 0 ] && pass=$$((pass+1)) || fail=$$((fail+1));; \
	                   *) fail=$$((fail+1));; esac; \
	done; \
	echo "$$pass passed, $$fail failed"; [ $$fail -eq 0 ]

# the model bench at CORNER: block runs, then ivr_cal calibrates the real-number model in Icarus
model:
	signoff sim signoff/invaric.toml model --corner $(CORNER) --out build/model-$(CORNER)

# the model's parameters at the four corners for the rtl bench (tests/cases/model_params_CORNER.txt,
# generated: copies of what the model bench writes)
params:
	for c in tt ss ss_hot ff; do \
	  signoff sim signoff/invaric.toml model --corner $$c --samples 0 --out build/params-$$c || exit 1; \
	  cp build/params-$$c/spec/model/$$c/params.txt tests/cases/model_params_$$c.txt; \
	done

# the logic's self-checking bench and reset test around the model (rtl bench)
logic:
	signoff sim signoff/invaric.toml rtl --out build/logic

# the datasheet's curves (docs/datasheet-*.png, committed) from the records of the last make test; the
# script's one import that this machine lacks, matplotlib, is installed into build/pylib
DSPEC := build/signoff/invaric/spec
datasheet:
	@test -f $(DSPEC)/values.csv || { echo "make datasheet: no records in $(DSPEC): run make test first"; exit 1; }
	@PYTHONPATH=build/pylib python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q --target build/pylib matplotlib
	PYTHONPATH=build/pylib python3 scripts/datasheet.py $(DSPEC) docs

clean:
	rm -rf build
