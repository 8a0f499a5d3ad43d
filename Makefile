SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/adc_core.toml
RENDER = build/render

.PHONY: all install size render views layout guard sequencer build signoff pending check characterise clean

all: install
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

install: build/installed

build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	mkdir -p build && touch $@

size:
	$(PYTHON) -m fogsize size --folder build/size

# Once outside CI: the noise bench's decisions with trnoise, which does not
# repeat under a seed, against the density that the seeded bench uses.
characterise: install
	$(PYTHON) -m fogsize.benches.noise --trnoise build/characterise/trnoise

# The committed sizes, cells/, layout/ and generated documents are views; signoff holds
# them equal to this render. The layout is built from the committed sizes.
SIZE_VIEWS = $(PYTHON) -m fogsize size --folder build/size --sizes $(RENDER)/design/sizes.toml --doc $(RENDER)/doc/sizing.md --measured design/linearity.toml > /dev/null

render:
	mkdir -p $(RENDER)/cells $(RENDER)/layout $(RENDER)/doc $(RENDER)/design $(RENDER)/benches
	$(SIZE_VIEWS)
	$(PYTHON) -m fogsize.layout.dac_array --tcl $(RENDER)/layout/dac_array.tcl --spice $(RENDER)/cells/dac_array.spice
	$(PYTHON) -m fogsize.cells --folder $(RENDER)/cells
	$(PYTHON) -m fogsize.benches.conversion deck --deck $(RENDER)/benches/conversion.sp
	$(PYTHON) -m fogsize equations --write $(RENDER)/doc/paper-comparison.md

# Sizes first, because the cells and the array render from the committed sizes.
views:
	mkdir -p $(RENDER)/design $(RENDER)/doc
	$(SIZE_VIEWS)
	cp $(RENDER)/design/sizes.toml design/
	$(MAKE) --no-print-directory render
	cp $(RENDER)/cells/*.spice cells/
	cp $(RENDER)/layout/*.tcl layout/
	cp $(RENDER)/benches/*.sp benches/
	cp $(RENDER)/doc/*.md doc/

layout: render
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../render/layout/dac_array.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/layout/dac_array.gds

guard: layout
	$(PYTHON) -m fogsize.checks.guard_ring build/layout/dac_array.gds --cell dac_array --net vss

# The benches run the sequencer inside ngspice through d_cosim.
sequencer: build/sequencer/sar_sequencer.vvp

build/sequencer/sar_sequencer.vvp: rtl/sar_sequencer.v
	mkdir -p build/sequencer
	iverilog -g2005 -o $@ $<

build: layout guard sequencer

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

signoff: pending
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -q '^SIGNOFF \(PASS\|OPEN\)'

# Each step prints its wall time and then passes on its own exit status.
STEP = start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

check: install
	@$(call STEP,pytest,$(PYTHON) -m pytest -q)
	@$(call STEP,build,$(MAKE) --no-print-directory build)
	@$(call STEP,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
