# lr_sc library: views, tests and sign-off
CARGO ?= cargo
LUCIDROWS := target/release/lucidrows
SIGNOFF ?= signoff

.PHONY: all cells check test signoff clean

all: cells
	@echo "GDS:      build/gds/"
	@echo "LEF:      build/lef/ (committed copies in lef/)"
	@echo "Template: template/lr_sc.toml"

$(LUCIDROWS): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --release --locked -p lucidrows

cells: $(LUCIDROWS)
	$(LUCIDROWS) draw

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
