# lr_sc library: views, tests and sign-off
CARGO ?= cargo
LUCIDROWS := target/release/lucidrows
SIGNOFF ?= signoff
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad

# Cells with logic, characterised into Liberty, and the kit's inverter beside them for the datasheet
LOGIC_CELLS := lr_sc__inv_1 lr_sc__stinv_1 lr_sc__stinvhg_1 lr_sc__staoi21_1
REFERENCE_CELLS := sky130_fd_sc_hd__inv_1
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: all qa qa-kit kit-drc kit-drc-magic kit-drc-klayout bench-qa cells roundtrip read bench-read extract lib verilog tables pictures truth block block-report block-path block-picture check test mutants history signoff clean

all: cells block
	$(MAKE) qa
	$(MAKE) qa-kit
	@echo "GDS:      build/gds/"
	@echo "LEF:      build/lef/ (committed copies in lef/)"
	@echo "Template: template/lr_sc.toml"
	@echo "Block:    build/block/decoder.{odb,gds,def,v}, figures in build/block/report.txt"
	@echo "Checks:   build/qa/lr_sc/verdicts.json and summary.txt"
	@echo "Kit:      build/qa/sky130_fd_sc_hd/verdicts.json and summary.txt (reported, not gated)"

$(LUCIDROWS): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --release --locked -p lucidrows

cells: $(LUCIDROWS)
	$(LUCIDROWS) draw

# The kit's checks of our library on the views already built, into build/qa/lr_sc; it draws nothing, so a
# damaged copy stays damaged. LEF against GDS and the abutted arrays come from the last signoff run's report.
# Alone it prints a check without a current report as not run; `make check`, which has just run sign-off,
# sets QA_FLAGS=--every-check, so that a verdict that did not run fails the step.
QA_FLAGS ?=
qa: $(LUCIDROWS)
	$(LUCIDROWS) check $(QA_FLAGS) libraries/lr_sc.toml

# The kit's sky130_fd_sc_hd, read in place as a second library. Its findings are reported and never fail the
# step; only a run that cannot read what it needs does. Sign-off cannot judge this library, so the kit lays out
# the abutted arrays of libraries/sky130_fd_sc_hd.toml and hands them to Magic's and KLayout's DRC, one core each.
KIT_MANIFEST := libraries/sky130_fd_sc_hd.toml
KIT_QA := build/qa/sky130_fd_sc_hd
KIT_GDS = $(KIT_LIBRARY)/gds/sky130_fd_sc_hd.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
qa-kit: kit-drc
	$(LUCIDROWS) check --report-only $(KIT_MANIFEST)

kit-drc: $(LUCIDROWS)
	rm -rf $(KIT_QA)/drc
	mkdir -p $(KIT_QA)/drc/magic $(KIT_QA)/drc/klayout
	$(LUCIDROWS) arrays $(KIT_MANIFEST)
	$(PYTHON_EXE) tools/arrays_gds.py $(KIT_GDS) $(KIT_QA)/arrays.rows $(KIT_QA)/arrays.gds arrays
	$(MAKE) -j2 kit-drc-magic kit-drc-klayout

kit-drc-magic:
	cd $(KIT_QA)/drc/magic && DRC_GDS=$(CURDIR)/$(KIT_QA)/arrays.gds DRC_TOP=arrays \
	  DRC_ROWS_SHA256=$$(sha256sum $(CURDIR)/$(KIT_QA)/arrays.rows | cut -d' ' -f1) DRC_REPORT=$(CURDIR)/$(KIT_QA)/drc/magic/report.txt \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tools/drc_magic.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }

kit-drc-klayout:
	cd $(KIT_QA)/drc/klayout && $(PYTHON_EXE) $(CURDIR)/tools/drc_klayout.py $(CURDIR)/$(KIT_QA)/arrays.gds arrays \
	  $$(sha256sum $(CURDIR)/$(KIT_QA)/arrays.rows | cut -d' ' -f1) $(CURDIR)/$(KIT_QA)/drc/klayout/report.txt

# The whole check of the kit's library against KLayout reading its GDS, for doc/qa.rst
bench-qa: qa-kit
	$(LUCIDROWS) bench-qa --python $(PYTHON_EXE) $(KIT_MANIFEST)

# Magic writes GDS from each build/mag/CELL.mag and KLayout XORs it against build/gds/CELL.gds,
# one worker per cell in build/roundtrip/CELL
PYTHON_EXE ?= python3
ROUNDTRIP_JOBS ?= $(shell nproc)
roundtrip: cells
	$(LUCIDROWS) roundtrip --jobs $(ROUNDTRIP_JOBS) --python $(PYTHON_EXE)

# Every view of ours and the kit's cell library through our readers, each with the reader that took it
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_VIEWS := $(KIT_LIBRARY)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT_LIBRARY)/lef/sky130_fd_sc_hd.lef $(KIT_LIBRARY)/gds/sky130_fd_sc_hd.gds
read: cells
	$(LUCIDROWS) read $(KIT_VIEWS) lef/*.lef build/gds/*.gds

# Read times of the kit's GDS and LEF against KLayout reading the same GDS, for doc/geometry.rst
bench-read: read
	$(LUCIDROWS) bench-read --gds $(KIT_LIBRARY)/gds/sky130_fd_sc_hd.gds --lef $(KIT_LIBRARY)/lef/sky130_fd_sc_hd.lef --python $(PYTHON_EXE)

# Netlists with parasitics in build/extracted, the ones that sign-off simulates
extract: cells
	$(SIGNOFF) extract signoff/lucidrows.toml $(LOGIC_CELLS) $(REFERENCE_CELLS)

# One worker for each corner, each with its own run folder under build/characterise/CORNER
lib: extract
	$(MAKE) -j2 $(addprefix lib-,$(LIB_CORNERS))

lib-%: $(LUCIDROWS)
	$(LUCIDROWS) characterise --between --corner $* $(LOGIC_CELLS)

# Delays after an opposite edge of the same input against the tables' settled figures, at the settle time
# of the characterisation runs and at longer spacings (ns), into build/characterise/CORNER/history_SPACING.csv.
# A study for doc/datasheet.rst, not part of `make check`.
HISTORY_SPACINGS := settle 8 12 16 32 64 72 96
HISTORY_JOBS ?= 2
history: extract
	$(MAKE) -j$(HISTORY_JOBS) $(foreach corner,$(LIB_CORNERS),$(foreach spacing,$(HISTORY_SPACINGS),history-$(corner)-$(spacing)))

history-%: $(LUCIDROWS)
	mkdir -p build/characterise/$(word 1,$(subst -, ,$*))
	$(LUCIDROWS) history --corner $(word 1,$(subst -, ,$*)) \
	  $(if $(filter settle,$(word 2,$(subst -, ,$*))),,--spacing $(word 2,$(subst -, ,$*))) \
	  --csv build/characterise/$(word 1,$(subst -, ,$*))/history_$(word 2,$(subst -, ,$*)).csv $(LOGIC_CELLS) \
	  > build/characterise/history_$*.txt
	tail -n 1 build/characterise/history_$*.txt

verilog: lib
	$(LUCIDROWS) verilog --lib build/lib/lr_sc__tt_025C_1v80.lib

# Cell tables of doc/datasheet.rst
tables: lib
	$(LUCIDROWS) tables --libs build/lib

# PNG of each drawn cell in build/doc, for doc/datasheet.rst
pictures: cells
	mkdir -p build/doc
	for gds in build/gds/*.gds; do \
	  $(KLAYOUT) -zz -r tools/cell_picture.py -rd gds=$$gds -rd png=build/doc/$$(basename $$gds .gds).png || exit 1; \
	done

# The hand-written decoder netlist against the truth table of doc/block.rst
truth: $(LUCIDROWS)
	$(LUCIDROWS) truth --netlist block/decoder.v --top decoder --table doc/block.rst

# The decoder block, placed and routed by OpenROAD-flow-scripts on the platform in block/platform/lr_sc.
# The core count is fixed so that the routed result and its figures do not depend on the machine.
BLOCK_CORES := 2
BLOCK_RESULTS := build/block/orfs/results/lr_sc/decoder/base
block: cells truth
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/orfs NUM_CORES=$(BLOCK_CORES) > build/block/flow.log 2>&1 \
	  || { tail -40 build/block/flow.log; exit 1; }
	for view in odb gds def v; do cp $(BLOCK_RESULTS)/6_final.$$view build/block/decoder.$$view || exit 1; done
	$(LUCIDROWS) truth --netlist build/block/decoder.v --top decoder --table doc/block.rst
	$(MAKE) block-report

# Figures of the routed block in build/block/report.txt, with every net held to the Liberty's max_transition
# and max_capacitance. It reads the flow's results and remakes nothing else.
block-report: $(LUCIDROWS)
	test -f $(BLOCK_RESULTS)/6_final.odb || { echo "$(BLOCK_RESULTS)/6_final.odb is missing; run make block"; exit 1; }
	BLOCK=$(BLOCK_RESULTS) LIB=lib/lr_sc__tt_025C_1v80.lib SDC=block/decoder.sdc \
	  $(OPENROAD) -exit -no_splash block/report.tcl > build/block/report.txt
	grep -E '^(die|core|cells|logic|tap|utilisation|signal|wire|max_)' build/block/report.txt
	$(LUCIDROWS) block-limits build/block/report.txt

# ngspice on the extracted cells of the report's worst path at tt, wired as the Liberty times each arc,
# against OpenSTA; the deck is written to build/block/path/worst_path.sp.
block-path: $(LUCIDROWS)
	$(LUCIDROWS) block-path build/block/report.txt

# PNG of the routed block for doc/block.rst
block-picture: block
	mkdir -p build/doc
	$(KLAYOUT) -zz -r tools/cell_picture.py -rd gds=build/block/decoder.gds -rd png=build/doc/block.png -rd pixels_per_micron=24

test:
	$(CARGO) test --locked --workspace

# Every patch of tests/mutations planted in its own copy under build/mutants, where the tests must fail
mutants:
	CARGO=$(CARGO) bash tools/mutants.sh

# The rebuild goes first so that sign-off judges views drawn and characterised from this source.
signoff: cells lib verilog tables block
	$(SIGNOFF) run signoff/lucidrows.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test
	rm -rf build
	$(MAKE) roundtrip
	$(MAKE) signoff
	$(MAKE) block-path
	$(MAKE) qa QA_FLAGS=--every-check
	$(MAKE) qa-kit

clean:
	rm -rf build target
