# rimstone-rom build, read and sign-off
PYTHON ?= python3
CODE ?= rom/code.hex

STIMULUS = build/stimulus/read.inc build/stimulus/worst.inc build/stimulus/worst_twice.inc build/stimulus/standby.inc
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

.PHONY: all build core read test check clean

all: build

build: build/cells/rom_core.spice $(STIMULUS)

build/cells/rom_core.spice: $(CODE) cells/gen_rom_core.py rimstone/codefile.py
	$(PYTHON) cells/gen_rom_core.py --no-wire-loads --code $(CODE) --out $@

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

read: core build
	signoff sim signoff/rom.toml read --corner tt --out build/read
	@cat build/read/spec/read/tt/post.log

test:
	$(PYTHON) -m pytest -q tests

check: build test
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
