# rimstone-rom build, read and sign-off
PYTHON ?= python3
CODE ?= rom/code.hex

STIMULUS = build/stimulus/read.inc build/stimulus/access.inc build/stimulus/sense.inc build/stimulus/margin_twice.inc build/stimulus/block.inc \
	build/stimulus/block_twice.inc build/stimulus/select.inc build/stimulus/standby.inc \
	build/stimulus/glitch.inc
TABLE = model/block_table.json
CASE_LISTS = build/cases/access.txt build/cases/sense.txt build/cases/margin.txt build/cases/block.txt build/cases/select.txt
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)
RUN_CONFIGS = $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all build core read test check clean crossings mismatch

all: build

DRAWN = rom_core rom_sense rom_margin rom_rowdec rom_atd rom_addrbuf rom_addrbuf_row
CORE32 = build/cells/rom_core32.spice build/gds/rom_core32.gds build/extracted/rom_core32.spice build/merged/rom_core32.spice

build: build/requirements.stamp build/cells/rom_core.spice build/cells/rom_margin.spice $(CORE32) $(CASE_LISTS) $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/extracted/%.spice) $(DRAWN:%=build/merged/%.spice) \
	build/rtl/rom_bist_signature_pkg.sv $(STIMULUS) build/bist/rom_bist.vvp build/cells/rom_bist.spice \
	build/gds/rimstone_rom.gds build/lef/rimstone_rom.lef build/cells/rimstone_rom_lvs.spice

# the Python packages of requirements.txt, installed into $(PYTHON) once
build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

build/cells/rom_core.spice: $(CODE) cells/gen_rom_core.py layout/drawing.py rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) cells/gen_rom_core.py --no-wire-loads --code $(CODE) --out $@

build/cells/rom_margin.spice: $(CODE) cells/gen_rom_margin.py cells/gen_rom_core.py layout/drawing.py rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) cells/gen_rom_margin.py --code $(CODE) --out $@

build/gds/rom_core.gds: layout/rom_core.py layout/drawing.py $(CODE) rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) layout/rom_core.py --code $(CODE) --out $@

build/gds/rom_sense.gds: layout/rom_sense.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_sense.py --out $@

build/gds/rom_margin.gds: layout/rom_margin.py layout/rom_core.py layout/drawing.py $(CODE) rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) layout/rom_margin.py --code $(CODE) --out $@

build/gds/rom_rowdec.gds: layout/rom_rowdec.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_rowdec.py --out $@

build/gds/rom_atd.gds: layout/rom_atd.py layout/rom_core.py layout/rom_sense.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_atd.py --out $@

build/gds/rom_addrbuf.gds: layout/rom_addrbuf.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_addrbuf.py --out $@

build/gds/rom_addrbuf_row.gds: layout/rom_addrbuf_row.py layout/rom_addrbuf.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_addrbuf_row.py --out $@

# each drawn block as Magic extracts it, then with its parallel fingers joined into one device of
# m fingers: the netlist that every configuration simulates (extracted = "build/merged/...")
build/extracted/%.spice: build/gds/%.gds cells/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< --out $@

build/rtl/rom_bist_signature_pkg.sv: $(CODE) rimstone/signature.py rimstone/codefile.py
	$(PYTHON) -m rimstone.signature --code $(CODE) --out $@

# self-test views: the RTL for d_cosim, and the routed netlist as kit cells for the standby bench
BIST_NETLIST ?= build/flow/results/ihp-sg13g2/rom_bist/base/6_final_fill.v

build/bist/rom_bist.vvp: rtl/rom_bist_signature_pkg.sv rtl/rom_bist.sv cells/rom_bist_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s rom_bist_cosim -o $@ $^

$(BIST_NETLIST): rtl/rom_bist_signature_pkg.sv rtl/rom_bist.sv flow/config.mk flow/rom_bist.sdc $(wildcard flow/*.tcl)
	$(MAKE) flow

# the routed view takes its pin order from the d_cosim view, which XBIST in rimstone_rom follows
BIST_PINS = $(shell awk '$$1 == ".subckt" && $$2 == "rom_bist" {for (i = 3; i <= NF - 2; i++) printf "%s ", $$i}' cells/rom_bist_cosim.spice)

build/cells/rom_bist.spice: $(BIST_NETLIST) flow/netlist_to_spice.py cells/rom_bist_cosim.spice
	$(PYTHON) flow/netlist_to_spice.py $< --pins "$(BIST_PINS)" --out $@

# the whole macro from its drawn blocks and the routed self-test, and its LEF from Magic's writer
MACRO_BLOCKS = $(DRAWN:%=build/gds/%.gds) build/gds/rom_bist_switch.gds
BIST_GDS = build/flow/results/ihp-sg13g2/rom_bist/base/6_final.gds

build/gds/rom_bist_switch.gds: layout/rom_bist_switch.py layout/drawing.py | build/requirements.stamp
	$(PYTHON) layout/rom_bist_switch.py --out $@

$(BIST_GDS): $(BIST_NETLIST)

build/gds/rimstone_rom.gds: layout/rimstone_rom.py layout/drawing.py $(MACRO_BLOCKS) $(BIST_GDS)
	$(PYTHON) layout/rimstone_rom.py --gds build/gds --bist $(BIST_GDS) --out $@

build/lef/rimstone_rom.lef: build/gds/rimstone_rom.gds layout/lef.tcl
	@mkdir -p $(@D)
	LEF_GDS=$< LEF_CELL=rimstone_rom LEF_OUT=$@ magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl > build/lef/magic.log 2>&1 \
	  || { cat build/lef/magic.log; exit 1; }
	@test -s $@ || { cat build/lef/magic.log; echo "no LEF written"; exit 1; }

# The macro's schematic for LVS holds every cell once, without the estimated wire loads of the
# schematic levels, because the drawn macro brings its own wiring.
MACRO_CELLS = cells/rimstone_rom.spice cells/rom_bist_switch.spice cells/rom_array.spice cells/rom_addrbuf.spice \
	cells/rom_addrbuf_row.spice cells/rom_rowdec.spice cells/rom_atd.spice cells/rom_margin.spice cells/rom_core.spice \
	cells/rom_sense.spice build/cells/rom_bist.spice

build/cells/rimstone_rom_lvs.spice: $(MACRO_CELLS)
	@mkdir -p $(@D)
	{ echo "* rimstone_rom for LVS, written by make from the cells without their wire-load capacitors"; \
	  cat $^ | grep -v '^C[A-Za-z0-9_]* \|^\.include'; } > $@

# Copy a new code file over rom/code.hex, from which every bench reads the words, then type out
# the array, the margin replica and the signature from it over the committed ones. The worst
# steps are chosen first, which refuses a code file whose data never move, so that a refused code
# changes nothing.
core:
	$(PYTHON) -m model.steps --code $(CODE) --table $(TABLE) --out build/cases
	$(PYTHON) -m rimstone.margin_range --code $(CODE)
	@if [ "$(abspath $(CODE))" != "$(abspath rom/code.hex)" ]; then cp $(CODE) rom/code.hex; fi
	$(MAKE) CODE=rom/code.hex build/cells/rom_core.spice build/cells/rom_margin.spice build/rtl/rom_bist_signature_pkg.sv $(CASE_LISTS)
	cp build/cells/rom_core.spice cells/rom_core.spice
	cp build/cells/rom_margin.spice cells/rom_margin.spice
	cp build/rtl/rom_bist_signature_pkg.sv rtl/rom_bist_signature_pkg.sv

build/stimulus/read.inc: tests/cases/read_order.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

# the worst steps of the code file, chosen with the model from the committed block table
$(CASE_LISTS) &: $(CODE) $(TABLE) model/steps.py model/rom_model.py rimstone/codefile.py
	$(PYTHON) -m model.steps --code $(CODE) --table $(TABLE) --out build/cases

build/stimulus/access.inc: build/cases/access.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/sense.inc: build/cases/sense.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/margin_twice.inc: build/cases/margin.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --margin-pass $< $@

build/stimulus/block.inc: build/cases/block.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/select.inc: build/cases/select.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/block_twice.inc: build/cases/block.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --margin-pass $< $@

# the datasheet's waveform plays the hand-picked steps of the qualification code, which its text describes
build/stimulus/waveform.inc: tests/cases/worst_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/standby.inc: tests/cases/standby_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/glitch.inc: tests/cases/glitch_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --glitch $< $@

build/stimulus/glitch_sweep.inc: tests/cases/glitch_sweep.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --glitch $< $@

read: core build
	signoff sim signoff/rom.toml read --corner tt --out build/read
	@cat build/read/spec/read/tt/post.log

.PHONY: string32 rules glitch-sweep macro-read macro-margin

# the whole macro extracted, outside CI: the 64-word read at ss, and the margin shift at ss and fs
# under mismatch, since the mirror between rom_margin and the sense pull-ups meets only there
macro-read: build
	signoff sim benches/macro.toml read --corner ss --out build/macro_read -j 1

macro-margin: build
	signoff sim benches/macro.toml margin --corner ss,fs --samples 20 --out build/macro_margin -j $(JOBS)

# margin-mode rise against the replica's transistor count at ss and fs, outside CI, and the same
# with the qualification code's replica for every count at ss (doc/sense_path.rst)
.PHONY: replica-sweep
replica-sweep:
	signoff sim benches/extra.toml replica_sweep --corner ss,fs --out build/replica_sweep -j $(JOBS)
	signoff sim benches/extra.toml replica_sweep_fixed --corner ss --out build/replica_sweep_fixed -j 1

# PRE_N and SN0 against the width of a pulse on A0 at ss, outside CI
glitch-sweep: build build/stimulus/glitch_sweep.inc
	signoff sim benches/extra.toml glitch_sweep --corner ss --out build/glitch_sweep -j 1

# the 32-cell core of the string32 bench, typed out, drawn and extracted as the 16-cell core is, from
# its own code file
build/cells/rom_core32.spice: tests/cases/string32.hex cells/gen_rom_core.py layout/drawing.py rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) cells/gen_rom_core.py --cells 32 --no-wire-loads --code $< --out $@

build/gds/rom_core32.gds: tests/cases/string32.hex layout/rom_core.py layout/drawing.py rimstone/codefile.py | build/requirements.stamp
	$(PYTHON) layout/rom_core.py --cells 32 --code $< --out $@

build/extracted/rom_core32.spice: build/gds/rom_core32.gds build/cells/rom_core32.spice layout/extract.toml
	signoff extract layout/extract.toml rom_core32

# the string32 bench with 20 fixed-seed mismatch samples at ss, sf and fs, outside CI
string32: build
	signoff sim signoff/rom.toml string32 --corner ss,sf,fs --samples 20 --out build/string32 -j $(JOBS)

# needs the klayout module, which only $PYTHON_EXE has
rules: $(MACRO_BLOCKS) build/gds/rom_core32.gds build/gds/rimstone_rom.gds
	$(PYTHON_EXE) layout/rules.py $^

.PHONY: logic flow

FLOW_NETLIST = build/flow/results/ihp-sg13g2/rom_bist/base/6_final.v

# self-test bench and reset test; the reset test takes the routed netlist too once make flow has run
logic:
	$(PYTHON) tb/run_bench.py --out build/bist_bench
	$(PYTHON) tb/run_reset.py --out build/bist_reset $(if $(wildcard $(FLOW_NETLIST)),--netlist $(FLOW_NETLIST))

flow:
	bash flow/run_flow.sh build/flow

test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# Every configuration, each with its log, and never more runs than cores: rom.toml on all cores
# but two (six of eight), beside two lanes that take the other configurations in turn on one
# core each. With each configuration on every core, up to 49 runs shared the eight cores for the
# first eight minutes, and a run took a quarter more CPU time three to a core (doc/runs.rst, CPU
# budget). The logs are printed in turn when all have ended.
CHECK_CORES ?= $(shell nproc)
CHECK_MAIN_CORES = $(shell n=$$(($(CHECK_CORES) - 2)); [ $$n -ge 1 ] && echo $$n || echo 1)
CHECK_MAIN = signoff/rom.toml
CHECK_OTHERS = $(sort $(filter-out $(CHECK_MAIN),$(RUN_CONFIGS)))
CHECK_LANE_A = $(foreach i,1 3 5 7 9 11,$(word $(i),$(CHECK_OTHERS)))
CHECK_LANE_B = $(filter-out $(CHECK_LANE_A),$(CHECK_OTHERS))

check: build test
	@mkdir -p build/check
	@run() { signoff run "$$1" -j "$$2" > build/check/$$(basename "$$1" .toml).log 2>&1; }; \
	run $(CHECK_MAIN) $(CHECK_MAIN_CORES) & main=$$!; \
	( s=0; for config in $(CHECK_LANE_A); do run $$config 1 || s=1; done; exit $$s ) & lane_a=$$!; \
	( s=0; for config in $(CHECK_LANE_B); do run $$config 1 || s=1; done; exit $$s ) & lane_b=$$!; \
	status=0; for pid in $$main $$lane_a $$lane_b; do wait $$pid || status=1; done; \
	for config in $(CHECK_MAIN) $(CHECK_OTHERS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build

.PHONY: model-sweep

# model tables, datasheet plots and the selector's block table from a model bench run at each
# corner; RUN names the run in the table
RUN ?= make model-sweep of $(shell date -u +%F)

model-sweep: build
	signoff sim signoff/rom.toml model --corner tt,ss,ff,sf,fs --out build/model -j $(JOBS)
	$(PYTHON) -m model.sweep build/model --out build/model/sweep.csv --plots doc --table $(TABLE) --run "$(RUN)"

.PHONY: plots

# datasheet plots; they read the records of signoff run on signoff/rom.toml and rimstone_rom.toml (make check) as well
plots: build build/stimulus/waveform.inc
	signoff sim signoff/rom.toml access --schematic --corner tt,ss,ff,sf,fs --out build/schematic -j $(JOBS)
	signoff sim benches/datasheet.toml waveform --corner tt --out build/waveform -j 1
	$(PYTHON) doc/plots.py

.PHONY: sizing-tables

# gm/ID and delay tables of the keeper and the margin pull-up, cited by doc/sense_path.rst
sizing-tables:
	@for corner in tt ss ff sf fs; do \
	  signoff sim benches/extra.toml sizing --corner $$corner --out build/sizing/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) -m model.sizing --collect build/sizing --out doc/sizing_tables.rst

# longer records outside CI; JOBS sets the cores
JOBS ?= 4

# access, sense (nominal) and glitch at the supply and temperature crossings beyond the five corners
crossings: build
	@mkdir -p build/crossings
	@grep -v '^#' tests/cases/crossings.txt | while read corner settings; do \
	  args=""; tag=$$corner; \
	  for setting in $$settings; do args="$$args --at $$setting"; tag="$$tag-$$setting"; done; \
	  signoff sim signoff/rom.toml access sense glitch --corner $$corner $$args --samples 0 \
	    --out build/crossings/$$tag -j $(JOBS) || exit 1; \
	done > build/crossings/summary.txt 2>&1; status=$$?; cat build/crossings/summary.txt; exit $$status

# sense levels over 100 fixed-seed mismatch samples at the corners of the two worst levels
mismatch: build
	@mkdir -p build/mismatch
	@for corner in sf fs; do \
	  signoff sim signoff/rom.toml sense --corner $$corner --samples 100 --out build/mismatch/$$corner -j $(JOBS) || exit 1; \
	  cat build/mismatch/$$corner/spec/sense/$${corner}_sample_*/post.log | awk -v corner=$$corner \
	    '/^margin_one_mv/ {one += $$3; n1++} /^margin_zero_mv/ {zero += $$3; n0++} \
	     END {if (n1 != 100 || n0 != 100) {print "mismatch: " n1 " and " n0 " of 100 samples at " corner; exit 1} \
	          printf "%s mean over %d samples: margin_one_mv %.1f, margin_zero_mv %.1f\n", corner, n1, one / n1, zero / n0}'; \
	done > build/mismatch/summary.txt 2>&1; status=$$?; cat build/mismatch/summary.txt; exit $$status
