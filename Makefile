SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/adc_core.toml
RENDER = build/render

.PHONY: all install size trim render views layout lef guard picture sequencer build signoff pending check characterise offsets datasheet clean

all: install
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory signoff

install: build/installed

build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	mkdir -p build && touch $@

# The ngspice iteration: every candidate is built and measured in its own tree
# under build/iteration, and the chosen corrections go into design/iteration.toml.
size: install
	$(PYTHON) -m fogsize.sizer.iteration --folder build/iteration
	$(MAKE) --no-print-directory views

# One round of the C_S and hold trims, run outside CI after a change to a layout:
# the linearity bench's nominal weights at tt on adc_core's extraction, read
# with that netlist into design/trim.toml, then a fresh render of the views.
# A round whose carries and hold difference hold leaves the record's choice.
TRIM_SIM = signoff sim $(CONFIG) linearity --corner tt --samples 0
TRIM_RUN = build/signoff/adc_core.sim.linearity

trim: build
	$(TRIM_SIM)
	$(PYTHON) -m fogsize trim --netlist $(TRIM_RUN)/netlists/adc_core.spice \
		--weights $(TRIM_RUN)/spec/linearity/tt/command.log --source "$(TRIM_SIM)"
	$(MAKE) --no-print-directory views

# Once outside CI: the noise bench's decisions with trnoise, which does not
# repeat under a seed, against the density that the seeded bench uses; then
# the carry bench at every corner, its second method at ss_cold on that run's
# netlist (whole-conversion bisection of its six transitions, recorded in
# design/carry_bisection.toml) and its long form, all four major carries, at
# every corner.
CARRY_RUN = build/characterise/carry_sim

characterise: build
	$(PYTHON) -m fogsize.benches.noise --trnoise build/characterise/trnoise
	signoff sim $(CONFIG) carry
	rm -rf $(CARRY_RUN) && cp -r build/signoff/adc_core.sim.carry/spec/carry $(CARRY_RUN)
	$(PYTHON) -m fogsize.benches.carry bisect --header $(CARRY_RUN)/ss_cold/header.spice \
		--netlist $(CARRY_RUN)/ss_cold/cells.spice --folder build/characterise/carry_bisect \
		--record design/carry_bisection.toml --run "make characterise" --corner ss_cold
	printf '%s\n' tt ss_cold ff_hot | xargs -P 3 -I {} sh -c '$(PYTHON) -m fogsize.benches.carry long \
		--header $(CARRY_RUN)/{}/header.spice --netlist $(CARRY_RUN)/{}/cells.spice \
		--folder build/characterise/carry_long_{} > build/characterise/carry_long_{}.txt'

# Once outside CI: the comparator bench at tt on 300 mismatch samples, of
# which seeds 41 to 300 are ones that signoff's own run does not use, into the
# record that the datasheet quotes beside signoff's 40-sample sigma.
OFFSET_SIM = signoff sim $(CONFIG) comparator --corner tt --samples 300

offsets: build
	$(OFFSET_SIM)
	$(PYTHON) -m fogsize.views offsets build/signoff/adc_core.sim.comparator/spec/comparator --first 41 --last 300 \
		--source "$(OFFSET_SIM)"

# doc/datasheet.md and its plot from the last whole signoff run; after
# signoff, `make check` holds the committed datasheet's figures to that run's.
datasheet:
	$(PYTHON) -m fogsize.views datasheet --commit $$(git rev-parse --short HEAD) --command "signoff run $(CONFIG)"

# The committed sizes, cells/, layout/, views/ and generated documents are views; signoff holds
# them equal to this render. The layout is built from the committed sizes.
SIZE_VIEWS = $(PYTHON) -m fogsize size --folder build/size --record design/iteration.toml --trim design/trim.toml --sizes $(RENDER)/design/sizes.toml --doc $(RENDER)/doc/sizing.md --measured design/linearity.toml > /dev/null

render:
	mkdir -p $(RENDER)/cells $(RENDER)/layout $(RENDER)/doc $(RENDER)/design $(RENDER)/benches $(RENDER)/views
	$(SIZE_VIEWS)
	$(PYTHON) -m fogsize.layout.dac_array --tcl $(RENDER)/layout/dac_array.tcl --spice $(RENDER)/cells/dac_array.spice
	$(PYTHON) -m fogsize.layout.tdc_flop --tcl $(RENDER)/layout/tdc_flop.tcl
	$(PYTHON) -m fogsize.layout.vtc --tcl $(RENDER)/layout/vtc.tcl
	$(PYTHON) -m fogsize.layout.comparator --tcl $(RENDER)/layout/comparator.tcl
	$(PYTHON) -m fogsize.layout.dac_switches --tcl $(RENDER)/layout/dac_switches.tcl
	$(PYTHON) -m fogsize.layout.hold_array --tcl $(RENDER)/layout/hold_array.tcl
	$(PYTHON) -m fogsize.layout.adc_core --tcl $(RENDER)/layout/adc_core.tcl
	$(PYTHON) -m fogsize.cells --folder $(RENDER)/cells
	$(PYTHON) -m fogsize.views symbol --netlist $(RENDER)/cells/adc_core.spice --write $(RENDER)/views/adc_core.sym
	$(PYTHON) -m fogsize.benches.conversion deck --deck $(RENDER)/benches/conversion.sp
	$(PYTHON) -m fogsize.benches.supply deck --deck $(RENDER)/benches/supply.sp
	$(PYTHON) -m fogsize.benches.carry deck --deck $(RENDER)/benches/carry.sp
	$(PYTHON) -m fogsize equations --write $(RENDER)/doc/paper-comparison.md

# Sizes first, because the cells and the array render from the committed sizes;
# the LEF target renders, draws the layout and writes the LEF from that render.
views:
	mkdir -p $(RENDER)/design $(RENDER)/doc
	$(SIZE_VIEWS)
	cp $(RENDER)/design/sizes.toml design/
	$(MAKE) --no-print-directory lef
	cp $(RENDER)/cells/*.spice cells/
	cp $(RENDER)/layout/*.tcl layout/
	cp $(RENDER)/benches/*.sp benches/
	cp $(RENDER)/doc/*.md doc/
	mkdir -p views && cp $(RENDER)/views/*.sym build/layout/adc_core.lef views/

# The comparator reads the vtc and tdc_flop that Magic wrote before it, and
# adc_core every cell before it.
LAYOUTS = dac_array hold_array dac_switches tdc_flop vtc comparator adc_core

layout: render
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && for cell in $(LAYOUTS); do \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) ../render/layout/$$cell.tcl > magic_$$cell.log 2>&1 \
			|| { tail -20 magic_$$cell.log; exit 1; }; \
		test -s $$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	done

# adc_core's LEF, abstracted by Magic from the GDS that signoff judges.
lef: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../templates/lef.tcl > magic_lef.log 2>&1 \
		|| { tail -20 magic_lef.log; exit 1; }
	test -s build/layout/adc_core.lef || { echo "Magic wrote no adc_core.lef"; exit 1; }

# The check asks for a closed vss tap ring about every MIM device, so it has
# nothing to judge in tdc_flop, which holds none.
GUARDED = dac_array hold_array vtc comparator adc_core

guard: layout
	for cell in $(GUARDED); do \
		$(PYTHON) -m fogsize.checks.guard_ring build/layout/$$cell.gds --cell $$cell --net vss || exit 1; \
	done

# The pictures in doc/, drawn again outside CI after a change to a layout.
picture: layout
	$(PYTHON) -m fogsize.layout.picture build/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON) -m fogsize.layout.picture build/layout/adc_core.gds doc/adc_core_layout.png --width 1600 --height 500
	$(PYTHON) -m fogsize.layout.picture build/layout/hold_array.gds doc/hold_array_layout.png --width 1200 --height 700
	$(PYTHON) -m fogsize.layout.picture build/layout/dac_switches.gds doc/dac_switches_layout.png --width 2000 --height 130
	$(PYTHON) -m fogsize.layout.picture build/layout/dac_switches.gds doc/dac_switches_top_switches.png --width 1200 --height 800 \
		--window $$($(PYTHON) -m fogsize.layout.dac_switches --top-switches)

# The benches run the sequencer inside ngspice through d_cosim.
sequencer: build/sequencer/sar_sequencer.vvp

build/sequencer/sar_sequencer.vvp: rtl/sar_sequencer.v
	mkdir -p build/sequencer
	iverilog -g2005 -o $@ $<

build: layout guard lef sequencer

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
	@$(call STEP,datasheet,$(PYTHON) -m fogsize.views datasheet --check doc/datasheet.md)

clean:
	rm -rf build
