PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
LEAVES := ccro divider pfd chargepump loopfilter bias vmon bbsampler ordersampler ckbuffer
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

build/logic:
	mkdir -p $@

.PHONY: rtl-check reset-test logic-bench

# CROSSINGS
# Each entry is CORNER:VDD:TEMP. Mismatch rows stay out (--samples 0), so every bench runs once a crossing.
CROSSINGS := ss:1.71:-40 ss:1.89:-40 ff:1.71:125 ff:1.89:125
CROSSING_BENCHES := ccro phases pfdcp

crossings: setup netlists
	rm -rf build/crossings && mkdir -p build/crossings
	failed=0; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    name=$${bench}_$${corner}_$${vdd}V_$${temp}C; \
	    signoff sim signoff/rajtxclock.toml $$bench --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 \
	      -j 1 --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	    status=$$?; [ $$status -eq 0 ] || failed=1; \
	    { echo "## $$bench at $$corner, $$vdd V, $$temp C (exit $$status)"; echo; \
	      grep -E "^($$bench |row )" build/crossings/$$name.log || echo "no figures: see build/crossings/$$name.log"; \
	      echo; } >> build/crossings/summary.md; \
	  done; \
	done; \
	cat build/crossings/summary.md; exit $$failed

.PHONY: crossings
