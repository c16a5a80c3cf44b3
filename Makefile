# niktailcal build and checks

SHELL := /bin/bash
PYTHON ?= python3
VLNGGEN := $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/vlnggen
LOGIC_SO := build/logic/sar_ctrl.so
LOGIC_SRC := logic/sar_ctrl_cosim.sv logic/sar_ctrl.sv

.PHONY: all logic netlists built-netlists layout layout-png datasheet-plots sim test pytest signoff cost clean

all: logic

# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
$(LOGIC_SO): $(LOGIC_SRC)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice -b $(VLNGGEN) -- --top-module sar_ctrl_cosim -Wall \
	    $(addprefix $(CURDIR)/,$(LOGIC_SRC)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/logic/.so || (cat build/logic/vlnggen.log; exit 1)
	mv build/logic/.so $@

logic: $(LOGIC_SO)

# bias_ref and trim_dac are typed out from their unit cells
netlists:
	$(PYTHON) ip/gen/bias_ref.py ip/bias_ref.sp
	$(PYTHON) ip/gen/trim_dac.py ip/trim_dac.sp

# fresh copies for signoff to compare with the committed ones
built-netlists:
	mkdir -p build/netlists
	$(PYTHON) ip/gen/bias_ref.py build/netlists/bias_ref.sp
	$(PYTHON) ip/gen/trim_dac.py build/netlists/trim_dac.sp

# drawn cells, built from their klayout.db scripts
LAYOUT_CELLS := trim_dac replica

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# pictures of the drawn cells for doc/
layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON) layout/png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# the datasheet's plots, from the last signoff run of signoff/niktailcal.toml and make yield
datasheet-plots:
	$(PYTHON) doc/plots.py --run build/signoff/niktailcal --out doc

# the whole circuit calibrating at tt: code, calibration time and lane IIP3
sim: logic
	signoff sim signoff/niktailcal.toml powerup --corner tt --samples 0 --at tramp=1u & \
	signoff sim signoff/niktailcal.toml iip3 --corner tt --samples 0 --out build/sim_iip3; \
	    s1=$$?; wait $$!; s2=$$?; exit $$((s1 | s2))

pytest:
	$(PYTHON) -m pytest -q

signoff: logic built-netlists layout
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# CPU time of the last signoff run, bench by bench; writes doc/ci_cost.md
cost:
	$(PYTHON) -m niktailcal.ci_cost --runs build/signoff --out $(or $(COST_OUT),doc/ci_cost.md)

clean:
	rm -rf build spec

# mismatch-yield sweep of the error model at tt, about 30 minutes on 2 cores; writes doc/yield.md
.PHONY: yield
yield: logic layout
	$(PYTHON) -m niktailcal.yield_sweep

# frozen-code lane IIP3 after the die cools, for the host's talarm threshold; not run by CI; writes doc/talarm.md
.PHONY: talarm
talarm: logic layout
	$(PYTHON) talarm/run.py

# sar_ctrl through the kit's OpenROAD flow, as the flow bench runs it
.PHONY: flow
flow:
	$(PYTHON) logic/flow/run.py build/logic_flow

# shortest benches at the CI corners and the crossings of the supply, temperature and passive ranges; not run by CI
.PHONY: crossings
crossings: logic layout
	$(PYTHON) crossings/run.py
