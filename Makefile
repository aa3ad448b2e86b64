# rimstone-rom build, read and sign-off
PYTHON ?= python3
CODE ?= rom/code.hex

STIMULUS = build/stimulus/read.inc build/stimulus/worst.inc build/stimulus/worst_twice.inc build/stimulus/standby.inc \
	build/stimulus/glitch.inc
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

.PHONY: all build core read test check clean crossings mismatch

all: build

build: build/cells/rom_core.spice build/gds/rom_core.gds $(STIMULUS)

build/cells/rom_core.spice: $(CODE) cells/gen_rom_core.py rimstone/codefile.py
	$(PYTHON) cells/gen_rom_core.py --no-wire-loads --code $(CODE) --out $@

build/gds/rom_core.gds: layout/rom_core.py $(CODE) rimstone/codefile.py
	$(PYTHON) layout/rom_core.py --code $(CODE) --out $@

# copy the array of a new code file over the committed one
core: build/cells/rom_core.spice
	cp $< cells/rom_core.spice

build/stimulus/read.inc: tests/cases/read_order.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/worst.inc: tests/cases/worst_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/worst_twice.inc: tests/cases/worst_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --margin-pass $< $@

build/stimulus/standby.inc: tests/cases/standby_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus $< $@

build/stimulus/glitch.inc: tests/cases/glitch_steps.txt rimstone/stimulus.py
	$(PYTHON) -m rimstone.stimulus --glitch $< $@

read: core build
	signoff sim signoff/rom.toml read --corner tt --out build/read
	@cat build/read/spec/read/tt/post.log

.PHONY: string32 rules

# 32-cell strings through the same sense path, outside CI
build/cells/rom_core32.spice: tests/cases/string32.hex cells/gen_rom_core.py rimstone/codefile.py
	$(PYTHON) cells/gen_rom_core.py --cells 32 --code $< --out $@

string32: build/cells/rom_core32.spice
	@for corner in ss sf; do \
	  signoff sim benches/extra.toml string32 --corner $$corner --out build/string32/$$corner -j 1 || exit 1; \
	done

# needs the klayout module, which only $PYTHON_EXE has
rules: build/gds/rom_core.gds
	$(PYTHON_EXE) layout/rules.py $<

test:
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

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
