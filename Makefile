# lr_sc library: views, tests and sign-off
CARGO ?= cargo
LUCIDROWS := target/release/lucidrows
SIGNOFF ?= signoff
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk

.PHONY: all cells pictures check test signoff clean

all: cells
	@echo "GDS:      build/gds/"
	@echo "LEF:      build/lef/ (committed copies in lef/)"
	@echo "Template: template/lr_sc.toml"

$(LUCIDROWS): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --release --locked -p lucidrows

cells: $(LUCIDROWS)
	$(LUCIDROWS) draw

# PNG of each drawn cell in build/doc, for doc/datasheet.rst
pictures: cells
	mkdir -p build/doc
	for gds in build/gds/*.gds; do \
	  $(KLAYOUT) -zz -r tools/cell_picture.py -rd gds=$$gds -rd png=build/doc/$$(basename $$gds .gds).png || exit 1; \
	done

test:
	$(CARGO) test --locked --workspace

# The rebuild goes first so that sign-off judges views drawn from this source.
signoff: cells
	$(SIGNOFF) run signoff/lucidrows.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test
	rm -rf build
	$(MAKE) signoff

clean:
	rm -rf build target
