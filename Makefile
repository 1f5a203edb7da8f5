PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= /usr/bin/python3

CELLS = ref_string ref_coarse switch_tree coarse_tree cdac_pair level_shifter handover_driver buffer bias_betamult trim_idac
NETLISTS = $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl clean

all: netlists rtl layout benches

netlists: $(NETLISTS)

cells/cdac_pair.sch: tools/gen_cdac_pair.py
	$(PYTHON) tools/gen_cdac_pair.py > $@

SCRIPTED_CELLS = ref_string ref_coarse switch_tree coarse_tree trim_idac
$(SCRIPTED_CELLS:%=cells/%.sch): cells/%.sch: tools/schematics/%.py tools/schematics/xschem.py
	$(PYTHON) tools/schematics/$*.py > $@

# xschem needs a .xschem folder in HOME, and undo in memory when several start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

rtl: build/rtl/conv_ctrl.vvp

build/rtl/conv_ctrl.vvp: rtl/conv_ctrl.sv rtl/conv_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the replayed benches carry conv_ctrl's lines from its RTL, so they are built with it
REPLAYED = dnl dnl_upper settle hold hold_ends hold_reference crossed supply
.PHONY: benches
benches: $(REPLAYED:%=build/benches/%.sp)

$(REPLAYED:%=build/benches/%.sp) &: tools/gen_benches.py tools/logic_trace.py rtl/conv_ctrl.sv
	$(PYTHON) tools/gen_benches.py build/benches

clean:
	rm -rf build

# every committed generated file against its generator's output
.PHONY: check-generated
check-generated:
	$(PYTHON) tools/gen_cdac_pair.py > cells/cdac_pair.sch
	@for cell in $(SCRIPTED_CELLS); do $(PYTHON) tools/schematics/$$cell.py > cells/$$cell.sch || exit 1; done
	$(PYTHON) tools/gen_benches.py
	@git diff --exit-code --stat -- cells benches || { echo "generated files differ from their generators' output"; exit 1; }
	@test -z "$$(git status --porcelain --untracked-files=all -- cells benches)" || { git status --short -- cells benches; echo "generated files are not committed"; exit 1; }

.PHONY: setup test main bench
setup:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-pytest; }
	@for tool in xschem ngspice iverilog magic signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

test: setup
	$(PYTHON) -m pytest -q tests

# the whole circuit converting walking codes at the typical corner, then VOUT against the line
MAIN_RUN = build/signoff/bacorda.sim.function/spec/function/tt
main: setup all
	signoff sim signoff/bacorda.toml function --corner tt
	$(PYTHON) -m measure.post table $(MAIN_RUN)

# one bench at one corner: make bench BENCH=hold CORNER=ss_cold
BENCH ?= function
CORNER ?= tt
bench: setup all
	signoff sim signoff/bacorda.toml $(BENCH) --corner $(CORNER)

# the drawn core: Magic draws it in batch, and the script writes the GDS last, so an error leaves none
.PHONY: layout
layout: build/layout/cdac_pair.gds

build/layout/cdac_pair.gds: layout/cdac_pair.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< > build/layout/cdac_pair.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $<; see build/layout/cdac_pair.log"; exit 1; }

# the specification's LU.b and wide-metal spacing, measured on the drawn core by the project's own script
.PHONY: rules
rules: build/layout/cdac_pair.gds
	$(PYTHON) -m measure.layout_rules build/layout/cdac_pair.gds cdac_pair

# each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) tools/crossings.py

# held codes 511 and 512 at the 100 Ohm hold row's crossing through 10, 100 and 300 Ohm references, outside CI
.PHONY: reference-sweep
reference-sweep: all
	$(PYTHON) tools/reference_sweep.py

# the datasheet's plots, from the run folders of the last `signoff run signoff/bacorda.toml`
RUNS = build/signoff/bacorda/spec
.PHONY: figures
figures:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }
	$(PYTHON) tools/plot_figures.py $(RUNS)

# conv_ctrl through the kit's stock OpenROAD flow, each run in its own folder under build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py
