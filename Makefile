# lr_sc library: views, tests and sign-off
CARGO ?= cargo
LUCIDROWS := target/release/lucidrows
SIGNOFF ?= signoff
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk

# Cells with logic, characterised into Liberty, and the kit's inverter beside them for the datasheet
LOGIC_CELLS := lr_sc__inv_1 lr_sc__stinv_1 lr_sc__stinvhg_1 lr_sc__staoi21_1
REFERENCE_CELLS := sky130_fd_sc_hd__inv_1
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: all cells extract lib verilog tables pictures check test signoff clean

all: cells
	@echo "GDS:      build/gds/"
	@echo "LEF:      build/lef/ (committed copies in lef/)"
	@echo "Template: template/lr_sc.toml"

$(LUCIDROWS): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --release --locked -p lucidrows

cells: $(LUCIDROWS)
	$(LUCIDROWS) draw

# Netlists with parasitics in build/extracted, the ones that sign-off simulates
extract: cells
	$(SIGNOFF) extract signoff/lucidrows.toml $(LOGIC_CELLS) $(REFERENCE_CELLS)

# One worker for each corner, each with its own run folder under build/characterise/CORNER
lib: extract
	$(MAKE) -j2 $(addprefix lib-,$(LIB_CORNERS))

lib-%: $(LUCIDROWS)
	$(LUCIDROWS) characterise --between --corner $* $(LOGIC_CELLS)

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

test:
	$(CARGO) test --locked --workspace

# The rebuild goes first so that sign-off judges views drawn and characterised from this source.
signoff: cells lib verilog tables
	$(SIGNOFF) run signoff/lucidrows.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test
	rm -rf build
	$(MAKE) signoff

clean:
	rm -rf build target
