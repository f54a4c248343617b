PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
LEAVES := ccro regulator divider pfd chargepump loopfilter bias vmon bbsampler ordersampler ckbuffer
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'

# NETLISTS
netlists: $(foreach c,$(LEAVES) rajtxclock,build/netlists/$(c).spice)

build/netlists/%.spice: cells/%/*.sch | build/netlists
	cd cells/$* && $(XSCHEM) -o $(CURDIR)/build/netlists/xschem_$* ./$*.sch
	cp build/netlists/xschem_$*/$*.spice $@

# The top level keeps only its own subcircuit, so the leaves come from their own netlists.
# A pin that misses its label gets a net named netN, so such a name stops the build.
build/netlists/rajtxclock.spice: cells/rajtxclock/rajtxclock.sch $(foreach c,$(LEAVES),cells/$(c)/$(c).sym) | build/netlists
	cd cells/rajtxclock && $(XSCHEM) -o $(CURDIR)/build/netlists/xschem_rajtxclock ./rajtxclock.sch
	sed -n '1,/^\*\*\.ends/p' build/netlists/xschem_rajtxclock/rajtxclock.spice \
	  | sed 's/^\*\*\.subckt/.subckt/; s/^\*+/+/; s/^\*\*\.ends/.ends/' > $@.tmp
	! grep -qiE '(^| )net[0-9]+( |$$)' $@.tmp || { echo "unlabelled pin in the top level"; exit 1; }
	mv $@.tmp $@

# Symbols of the leaf cells for the top level, made by xschem from each cell's ports.
symbols: $(foreach c,$(LEAVES),build/symbols/$(c).sym)
	for c in $(LEAVES); do cp build/symbols/$$c.sym cells/$$c/$$c.sym; done

build/symbols/%.sym: cells/%/*.sch | build/symbols
	rm -rf build/symbols/$*.d && mkdir -p build/symbols/$*.d
	cp cells/$*/*.sch build/symbols/$*.d/
	cd build/symbols/$*.d && xschem -q -x --no_x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory' \
	  --command 'xschem make_symbol; exit' ./$*.sch >/dev/null
	cp build/symbols/$*.d/$*.sym $@

build/netlists build/symbols:
	mkdir -p $@

.PHONY: netlists symbols

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ccro.gds build/netlists/ccro_drawn.spice

build/layout/ccro.gds: layout/ccro.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/ccro.tcl < /dev/null > magic.log 2>&1
	grep -q '^drc 0$$' build/layout/magic.log || { grep -A20 '^drc ' build/layout/magic.log; exit 1; }

# A picture of the drawn cell for the notes, by KLayout's Python module.
PYTHON_EXE ?= python3

layout-plot: build/layout/ccro.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ccro.gds doc/plots/ccro_layout.png

# LVS refuses the ideal wire estimates of the schematic, so the drawn CCRO is compared without them.
build/netlists/ccro_drawn.spice: build/netlists/ccro.spice
	grep -v '^Cw' $< > $@

.PHONY: layout layout-plot

# SET-UP AND TESTS
PIP_PACKAGES := numpy scipy pytest matplotlib cocotb

setup:
	$(PYTHON) -m pip install -q $(PIP_PACKAGES)
	mkdir -p $${HOME:-/tmp}/.xschem

test: setup netlists
	$(PYTHON) -m pytest -q tests

# LOCK RUN AT TYPICAL
lock: setup netlists
	signoff sim signoff/rajtxclock.toml loop --corner tt

.PHONY: setup test lock

# STORED TT FIT
# The model bench at tt fits the plant from the current netlists, and its fit becomes the logic bench's plant. A
# missed row of that bench still leaves a finished fit, while a failed fit leaves no params.json to copy.
fit-tt: setup netlists
	rm -rf build/signoff/fit_tt
	-signoff sim signoff/rajtxclock.toml model --corner tt -j 1 --out build/signoff/fit_tt
	cp build/signoff/fit_tt/spec/model/tt/params.json rajtxclock/model/fit_tt.json

.PHONY: fit-tt

# LOGIC
RTL := $(sort $(wildcard rtl/*.sv))

rtl-check: $(RTL)
	iverilog -g2012 -o /dev/null $(RTL)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL) --top rajtxclock_logic; synth -top rajtxclock_logic; check -assert; \
	  select -assert-none t:*DLATCH*"

reset-test: $(RTL) tests/logic/reset_tb.sv | build/logic
	iverilog -g2012 -o build/logic/reset.vvp $(RTL) tests/logic/reset_tb.sv
	vvp -n build/logic/reset.vvp

logic-bench: setup
	signoff sim signoff/rajtxclock.toml logic --corner tt -j 1 --out build/signoff/logic

# One case of the logic bench alone, for example CASE=case_pll_count_64_vlow.
logic-case: setup
	$(PYTHON) -m rajtxclock.bench_logic --case $(CASE) build/logic/$(CASE)

build/logic:
	mkdir -p $@

.PHONY: rtl-check reset-test logic-bench logic-case

# CROSSINGS
# Each entry is CORNER_VDD_TEMP. Mismatch rows stay out (--samples 0), so every bench runs once a crossing.
# Every run is a target of its own, so `make -j4 crossings` runs four at a time.
CROSSINGS := ss_1.71_-40 ss_1.89_-40 ff_1.71_125 ff_1.89_125
CROSSING_BENCHES := ccro phases pfdcp
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(b)@$(c)))

crossings: $(addprefix build/crossings/,$(addsuffix .status,$(CROSSING_RUNS)))
	rm -f build/crossings/summary.md
	failed=0; \
	for run in $(CROSSING_RUNS); do \
	  cat build/crossings/$$run.summary >> build/crossings/summary.md; \
	  [ "$$(cat build/crossings/$$run.status)" = 0 ] || failed=1; \
	done; \
	cat build/crossings/summary.md; exit $$failed

# A run's own failure is kept in its status file, so the summary still gathers every run.
build/crossings/%.status: setup netlists
	mkdir -p build/crossings
	bench=$$(echo $* | cut -d@ -f1); crossing=$$(echo $* | cut -d@ -f2); \
	corner=$$(echo $$crossing | cut -d_ -f1); vdd=$$(echo $$crossing | cut -d_ -f2); temp=$$(echo $$crossing | cut -d_ -f3); \
	name=$${bench}_$${corner}_$${vdd}V_$${temp}C; rm -rf build/crossings/$$name; \
	signoff sim signoff/rajtxclock.toml $$bench --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 \
	  -j 1 --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	status=$$?; \
	{ echo "## $$bench at $$corner, $$vdd V, $$temp C (exit $$status)"; echo; \
	  grep -E "^($$bench |row )" build/crossings/$$name.log || echo "no figures: see build/crossings/$$name.log"; \
	  echo; } > build/crossings/$*.summary; \
	echo $$status > $@

.PHONY: crossings
