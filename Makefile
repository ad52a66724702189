CARGO ?= cargo
CELLS := aon33__inv_1 aon33__buf_2 aon33__tap_1
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views lef-update test unit signoff pending clean

all: views

views: $(GDS)

$(GDS) &: tech/rules.toml tech/template.toml $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.lock
	$(CARGO) run --release --quiet --bin aon33-generate -- tech build

# the committed abstracts, after a change that moves them
lef-update: views
	cp build/lef/*.lef lef/

test: unit signoff

unit:
	$(CARGO) test --release --workspace

signoff: views
	signoff run signoff/aon33.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build target
